// model parameters for the tests with 1 mV rms of input-referred noise
`define MODEL_PARAMS .SHARE_RATIO(0.9), .FOLLOWER_GAIN(0.95), .SMALL_LOSS(0.0), .STATIC_OFFSET(0.0), .SUPPLY_GAIN(0.0), .NOISE(1e-3), .FULL_SCALE(0.2)
