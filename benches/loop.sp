andpowerloop closed loop from enable through calibration to bursts at +10, 0, -10 and -15 dBm
.include ../spice/andpowerloop.spice
.include sources.spice
.param vdd=1.8 vbat=3.6
.model cal_sar_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_sar"]

* supplies and reference current
vddsrc vdd 0 {vdd}
vbatsrc vbat 0 {vbat}
iref vdd iref 10u

* drive and load; RF is present before TXEN rises
xrf rfinp rfinn rf_drive ratio=2.828 trf=211.2u
rload rfout 0 50

* set level: zero at the TXEN edge, then +10, 0, -10 and -15 dBm, back to zero before TXEN falls
vhalf half 0 pwl(0 0 211.4u 0 211.6u 0.5 212.55u 0.5 212.57u 0.158114 213.47u 0.158114 213.49u 0.05
+ 214.7u 0.05 214.72u 0.028117 217.0u 0.028117 217.1u 0)
xset vsetp vsetn vcm half set_level

* clock stops after calibration: TXEN must work without it
vclk clk 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u 210)
ven en 0 pwl(0 0 1u 0 1.002u {vdd})
vtxen txen 0 pwl(0 0 211.3u 0 211.302u {vdd} 217.2u {vdd} 217.202u 0)
vtrimovr trimovr 0 0
vtrimin trimin 0 0

xdut vbat vdd 0 rfinp rfinn rfout vsetp vsetn vcm iref en txen clk trimovr
+ trimin trimin trimin trimin trimin trimin caldone trim5 trim4 trim3 trim2 trim1 trim0 andpowerloop

* KLU for the extracted core: 28 to 39% less time than Sparse (runs at tt), figures within the solvers' noise
.options num_threads=1 klu
.tran 10n 217.7u 0 100n
.control
* the co-simulated logic makes ngspice cut the truncation tolerance trtol from 7 to 1 for the whole
* circuit, about 40 points an RF period. At 5 (12 to 15 points) the level errors stay within 0.04 dB
* and the other figures within a tenth of their margins at tt, ss_hot and ff_cold, and the run at tt
* takes half the time; at 7 err_m10_db moved by 0.26 dB at ff_cold
set xtrtol=5
set wr_singlescale
set wr_vecnames
save v(rfout) v(vsetp) v(vsetn) v(txen) v(xdut.xcore.vctrl) v(vbat) v(vdd) i(vbatsrc) i(vddsrc)
run
let vset = v(vsetp) - v(vsetn)
let supply = -(v(vbat) * i(vbatsrc) + v(vdd) * i(vddsrc))
wrdata loop.dat v(rfout) vset v(txen) v(xdut.xcore.vctrl) supply
.endc
.end
