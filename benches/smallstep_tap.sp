andpowerloop 0.5 dB set-level steps at -10 and +10 dBm with the balun centre tap grounded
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
xrf rfinp rfinn rf_drive_grounded ratio=2.828 trf=0.1u
rload rfout 0 50

* set level: -10 to -9.5 dBm, then +9.5 to +10 dBm, 10 ns edges; the first hold is long enough for
* ss_hot to settle to 0.01 dB before its small step
vhalf half 0 pwl(0 0 0.3u 0 0.5u 0.05 1.7u 0.05 1.71u 0.052962 2.4u 0.052962 2.5u 0.472063
+ 3.5u 0.472063 3.51u 0.5 4.2u 0.5)
xset vsetp vsetn vcm half set_level

* the logic's levels after calibration, as in the step bench
vtxen txen 0 pwl(0 0 0.2u 0 0.202u {vdd})
xlogic txen a_trim5 a_trim4 a_trim3 a_trim2 a_trim1 a_trim0 a_half a_rst a_park a_strobe a_fwd_en
+ held_logic vdd={vdd}

xdut vbat vdd 0 rfinp rfinn rfout vsetp vsetn vcm iref a_trim5 a_trim4 a_trim3 a_trim2 a_trim1 a_trim0
+ a_half a_rst a_park a_strobe a_fwd_en cmp andpowerloop_core

* fixed 16 points an RF period as in the step bench: under the simulator's own step control the
* 0.5 dB step at -10 dBm read 18.5% overshoot at ff_cold, against 6.1% here
.options num_threads=1 klu
.tran 10n 4.2u 0 69.4p
.control
set wr_singlescale
set wr_vecnames
save v(rfout) v(vsetp) v(vsetn) v(txen)
run
let vset = v(vsetp) - v(vsetn)
wrdata smallstep.dat v(rfout) vset v(txen)
.endc
.end
