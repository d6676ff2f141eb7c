// model parameters for the tests with a loss of 0.01 V/V and a 1 mV offset, no noise or mismatch
`define MODEL_PARAMS .SHARE_RATIO(0.9), .FOLLOWER_GAIN(0.95), .SMALL_LOSS(0.01), .STATIC_OFFSET(1e-3), .SUPPLY_GAIN(0.0), .NOISE(0.0), .FULL_SCALE(0.2)
