// round model parameters for the tests: G = 0.9 x 0.95 = 0.855, no loss, offset, ripple, noise or mismatch
`define MODEL_PARAMS .SHARE_RATIO(0.9), .FOLLOWER_GAIN(0.95), .SMALL_LOSS(0.0), .STATIC_OFFSET(0.0), .SUPPLY_GAIN(0.0), .NOISE(0.0), .FULL_SCALE(0.2)
