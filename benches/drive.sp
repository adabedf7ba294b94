andpowerloop level error at +10, 0 and -10 dBm with the RF drive moved from its nominal 0 dBm
.include ../spice/andpowerloop.spice
.include sources.spice
.param vdd=1.8 vbat=3.6 drive_dbm=0

* supplies and reference current
vddsrc vdd 0 {vdd}
vbatsrc vbat 0 {vbat}
vrefsrc ref 0 {vdd}
iref ref iref 10u

* drive and load
xrf rfinp rfinn rf_drive ratio=2.828 trf=0 dbm={drive_dbm}
rload rfout 0 50

* set level: zero at the TXEN edge, then +10, 0 and -10 dBm with the loop bench's holds
vhalf half 0 pwl(0 0 0.12u 0 0.32u 0.5 1.27u 0.5 1.29u 0.158114 2.19u 0.158114 2.21u 0.05 3.42u 0.05)
xset vsetp vsetn vcm half set_level

* logic held after calibration, trim at the reset code
vtxen txen 0 pwl(0 0 0.02u 0 0.022u {vdd})
xlogic txen a_trim5 a_trim4 a_trim3 a_trim2 a_trim1 a_trim0 a_half a_rst a_park a_strobe a_fwd_en
+ held_logic vdd={vdd}

xdut vbat vdd 0 rfinp rfinn rfout vsetp vsetn vcm iref a_trim5 a_trim4 a_trim3 a_trim2 a_trim1 a_trim0
+ a_half a_rst a_park a_strobe a_fwd_en cmp andpowerloop_core

* same solver and fixed step ceiling as the step bench, 16 points an RF period
.options num_threads=1 klu
.tran 10n 3.42u 0 69.4p
.control
set wr_singlescale
set wr_vecnames
save v(rfout) v(vsetp) v(vsetn) v(txen) i(vbatsrc) i(vddsrc)
run
let vset = v(vsetp) - v(vsetn)
let ibat = -i(vbatsrc)
let idd = -i(vddsrc)
wrdata drive.dat v(rfout) vset v(txen) ibat idd
.endc
.end
