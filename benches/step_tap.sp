andpowerloop 3 dB set-level steps with the balun centre tap grounded
.include ../spice/andpowerloop.spice
.include sources.spice
.param vdd=1.8 vbat=3.6

* the shared drive with its centre tap tied to ground, so that the drivers' common mode sees
* 25 n^2 ohm a side in place of 1 Mohm
.subckt rf_drive_grounded outp outn ratio=1 trf=1u
vp emfp 0 sin(0 {0.3162*ratio} 900e6 {trf})
vn emfn 0 sin(0 {-0.3162*ratio} 900e6 {trf})
rp emfp outp {25*ratio*ratio}
rn emfn outn {25*ratio*ratio}
.ends

* supplies and reference current
vddsrc vdd 0 {vdd}
vbatsrc vbat 0 {vbat}
iref vdd iref 10u

* drive and load
xrf rfinp rfinn rf_drive_grounded ratio=2.828 trf=0
rload rfout 0 50

* set level: +7 to +10 dBm, then -7 to -10 dBm, 10 ns edges. RF is on from the start and TXEN rises
* at 20 ns; against RF at 0.1 us and TXEN at 0.2 us every figure moved by under 0.002 dB and
* 0.002 us (ss_hot and ff_cold)
vhalf half 0 pwl(0 0 0.12u 0 0.32u 0.353975 0.92u 0.353975 0.93u 0.5 1.62u 0.5 1.63u 0.070627
+ 2.42u 0.070627 2.43u 0.05 3.12u 0.05)
xset vsetp vsetn vcm half set_level

* the logic's levels after calibration; the trim is held at the reset code, whose offset without
* mismatch (0.03 to 0.08 mV at the four corners) is below what a search leaves
vtxen txen 0 pwl(0 0 0.02u 0 0.022u {vdd})
xlogic txen a_trim5 a_trim4 a_trim3 a_trim2 a_trim1 a_trim0 a_half a_rst a_park a_strobe a_fwd_en
+ held_logic vdd={vdd}

xdut vbat vdd 0 rfinp rfinn rfout vsetp vsetn vcm iref a_trim5 a_trim4 a_trim3 a_trim2 a_trim1 a_trim0
+ a_half a_rst a_park a_strobe a_fwd_en cmp andpowerloop_core

* KLU for the extracted core: 28 to 39% less time than Sparse (runs at tt), figures within the solvers' noise
.options num_threads=1 klu
* at most 69.4 ps a step (16 points an RF period): 32 points move the figures by under 0.01 us
* and 0.01 dB, while the simulator's own step control (12 points) read 0.1 dB of overshoot
.tran 10n 3.12u 0 69.4p
.control
set wr_singlescale
set wr_vecnames
save v(rfout) v(vsetp) v(vsetn) v(txen)
run
let vset = v(vsetp) - v(vsetn)
wrdata step.dat v(rfout) vset v(txen)
.endc
.end
