* supplies, carrier and reference for the channel testbenches
* the reference rises where the carrier rises through mid-supply

vdd vdd 0 {vdd}
vmidbench midbench 0 {vdd/2}
vcarrier carsrc 0 sin({vdd/2} 0.8 100k)
vref refsrc 0 pulse(0 {vdd} 0 5n 5n 4.995u 10u)
