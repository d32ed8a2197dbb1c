* ==============================================================================
* rotator_cosim.spice  kniva_rotator as its RTL in d_cosim
* ==============================================================================
* Used by every channel bench (function, inl, settle, mismatch); the supply bench runs the
* synthesised kit cells instead (build/rotator/kniva_rotator.spice), with this name and
* these ports. Needs build/rotator/kniva_rotator.vvp (make rotator). $ROOT is written in by
* signoff, which links the image into each run's folder, since ngspice lowers the case of a
* path in sim_args.
* Each output leaves d_cosim 10 ps after the clock edge that moved it and drives its phase
* line through a bridge with 100 ps edges, straight into the slices' own transistor drivers;
* kit buffers here cost a third of each run (doc/notes/ci-channel-bench-cost.md).
* The bits that are high in reset (smp0, rst0-3, az, fb) leave d_cosim inverted (see
* tools/rotator_cosim.sv) and are turned back by a 1 ps digital inverter, so that the
* operating point, where d_cosim's outputs are all 0, is the reset state. A dac_bridge with
* its levels swapped would switch in well under 1 ps.
.model kniva_rotator_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rotator/kniva_rotator.vvp"] delay=10p
.model kniva_rotator_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
.model kniva_rotator_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.model kniva_rotator_inv d_inverter rise_delay=1p fall_delay=1p

.subckt kniva_rotator clk rst_n rng smp0 smp1 smp2 smp3 rst0 rst1 rst2 rst3 grp0 grp1
+ grp2 grp3 trk0 trk1 trk2 trk3 az fb held1 held0 hrng valid vddd vssd
AIN [clk rst_n rng] [d_clk d_rst_n d_rng] kniva_rotator_in
* d_cosim: inputs clk rst_n rng; output vector q[21:0], MSB first (b_ marks an inverted bit)
AROT [d_clk d_rst_n d_rng]
+ [d_smp3 d_smp2 d_smp1 b_smp0 b_rst3 b_rst2 b_rst1 b_rst0 d_grp3 d_grp2 d_grp1 d_grp0
+ d_trk3 d_trk2 d_trk1 d_trk0 b_az b_fb d_held1 d_held0 d_hrng d_valid] kniva_rotator_rtl
AISMP0 b_smp0 d_smp0 kniva_rotator_inv
AIRST0 b_rst0 d_rst0 kniva_rotator_inv
AIRST1 b_rst1 d_rst1 kniva_rotator_inv
AIRST2 b_rst2 d_rst2 kniva_rotator_inv
AIRST3 b_rst3 d_rst3 kniva_rotator_inv
AIAZ b_az d_az kniva_rotator_inv
AIFB b_fb d_fb kniva_rotator_inv
AOUT [d_smp0 d_smp1 d_smp2 d_smp3 d_rst0 d_rst1 d_rst2 d_rst3 d_grp0 d_grp1 d_grp2 d_grp3
+ d_trk0 d_trk1 d_trk2 d_trk3 d_az d_fb d_held1 d_held0 d_hrng d_valid]
+ [smp0 smp1 smp2 smp3 rst0 rst1 rst2 rst3 grp0 grp1 grp2 grp3
+ trk0 trk1 trk2 trk3 az fb held1 held0 hrng valid] kniva_rotator_out
.ends kniva_rotator
