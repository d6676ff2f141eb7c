// model parameters for the tests with the follower's and the comparator's offsets alone
`define MODEL_PARAMS .SHARE_RATIO(0.9), .FOLLOWER_GAIN(0.95), .SMALL_LOSS(0.0), .STATIC_OFFSET(0.0), .SUPPLY_GAIN(0.0), .NOISE(0.0), .FULL_SCALE(0.2), .FOLLOWER_SIGMA(1e-3), .COMPARATOR_SIGMA(2e-3)
