* supply ramp, reset held for 1 us
vsup vdd 0 pwl(0 0 0.5u {vdd})
vss vss 0 0

* Reset and clock come from Norton sources, a current into 100 ohm, which is the same
* 100 ohm drive. With voltage sources in series with 100 ohm, runs at the slow and fast
* corners stopped on 'timestep too small' at the reset or clock node a few ns after an edge.
irst 0 rst_n pwl(0 0 1u 0 1.001u {vdd/100})
rrst rst_n 0 100

* 2 MHz clock, 1 ns edges
iclk 0 clk pulse(0 {vdd/100} 0 1n 1n 249n 500n)
rclk clk 0 100

* reference current from the supply
iref vdd iref 10u
