andpowerloop model: the core closed-loop against the model, logic levels held
.include @HEADER@
.include @NETLIST@
.include @KIT@
.include @TOP@
.include @SOURCES@

vddsrc vdd 0 {vdd}
vbatsrc vbat 0 {vbat}
iref vdd iref 10u
xrf rfinp rfinn rf_drive ratio=2.828 trf=10n
rload rfout 0 50

vhalf half 0 pwl(@SETLEVEL@)
xset vsetp vsetn vcm half set_level

* trim at the reset code, as in the step bench
vtxen txen 0 pwl(0 0 @TXEN@ 0 @TXENHIGH@ {vdd})
xlogic txen a_trim5 a_trim4 a_trim3 a_trim2 a_trim1 a_trim0 a_half a_rst a_park a_strobe a_fwd_en
+ held_logic vdd={vdd}

xdut vbat vdd 0 rfinp rfinn rfout vsetp vsetn vcm iref a_trim5 a_trim4 a_trim3 a_trim2 a_trim1 a_trim0
+ a_half a_rst a_park a_strobe a_fwd_en cmp andpowerloop_core

* 16 points an RF period, as in the step bench
.options klu
.tran 10n @STOP@ 0 69.4p
.control
set wr_singlescale
set wr_vecnames
save v(rfout) v(vsetp) v(vsetn) v(txen)
run
let vset = v(vsetp) - v(vsetn)
wrdata agreement.dat v(rfout) vset v(txen)
.endc
.end
