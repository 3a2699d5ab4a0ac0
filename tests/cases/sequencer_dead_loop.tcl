# Typical model parameters with a dead compensator: neither rate moves the correction, so the
# 20 mV at the signal input is still there at ready.
set model_parameters {
    vdd 1.8
    fe_gain 0.00158572
    fe_hp_hz 150.219
    mult_a 1.1202
    mult_vs 0.084416
    mult_chop 0.683
    lp_hz 2229.7
    kc 0.101234
    comp_fast 0
    comp_track 0
    comp_null 0.0
    comp_range 0.30397
    corr_limit 0.708843
    comp_share 0.888
    corn_tau 9.14e-6
    off_start 0
    off_level 0
    off_tau 5.52e-5
    loop_sign -1
    buf_gain 1.91008
    buf_low 0.00641181
    buf_high 1.76653
    dt_ns 500.0
}
