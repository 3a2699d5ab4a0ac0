# Typical model parameters with mult_vs written with a unit, which the sequencer testbench must refuse.
set model_parameters {
    vdd 1.8
    fe_gain 0.00158572
    fe_hp_hz 150.219
    mult_a 1.1202
    mult_vs 84.4m
    lp_hz 2229.7
    kc 0.101234
    comp_fast 55813
    comp_track 4.06345
    comp_null 0.0
    comp_range 0.30397
    corr_limit 0.708843
    loop_sign -1
    buf_gain 1.91008
    buf_low 0.00641181
    buf_high 1.76653
    dt_ns 500.0
}
