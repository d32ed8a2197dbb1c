* ==============================================================================
* clock_ideal.spice  80 MHz clock, ideal source
* ==============================================================================
* For the rotator in d_cosim, whose input bridge is the only load on clk. The kit
* inverters of clock_kit.spice made most of a channel run's time points at their edges,
* where nothing analog listens (doc/notes/ci-channel-bench-cost.md).
Vclk clk 0 PULSE(0 {vdd} 0 100p 100p 6.15n 12.5n)
