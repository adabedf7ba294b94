* bench sources shared by the closed-loop decks

* dbm available from 50 ohm (0 dBm by default) through an ideal balun of turns ratio n (50 ohm to
* 50 n^2 ohm differential), written as its Thevenin equivalent with a floating centre tap; the sine
* starts at trf
.subckt rf_drive outp outn ratio=1 trf=1u dbm=0
vp emfp tap sin(0 {0.3162*ratio*pwr(10, dbm/20)} 900e6 {trf})
vn emfn tap sin(0 {-0.3162*ratio*pwr(10, dbm/20)} 900e6 {trf})
rp emfp outp {25*ratio*ratio}
rn emfn outn {25*ratio*ratio}
rtap tap 0 1meg
.ends

* set level source: half the set voltage each side of the IP's own VCM, 100 ohm output
.subckt set_level vsetp vsetn vcm half
ebuffer cm 0 vcm 0 1
ep p cm half 0 1
en cm n half 0 1
rp p vsetp 100
rn n vsetn 100
.ends

* kept code latched at CALDONE, with the LSB both ways: nq0 makes a neighbour code
.subckt trim_hold caldone k5 k4 k3 k2 k1 k0 o5 o4 o3 o2 o1 q0 nq0
acapture [caldone k5 k4 k3 k2 k1 k0] [d_done d_k5 d_k4 d_k3 d_k2 d_k1 d_k0] hold_in
.model hold_in adc_bridge in_low=0.6 in_high=1.2
ahold5 d_k5 d_done null null d_o5 null hold
ahold4 d_k4 d_done null null d_o4 null hold
ahold3 d_k3 d_done null null d_o3 null hold
ahold2 d_k2 d_done null null d_o2 null hold
ahold1 d_k1 d_done null null d_o1 null hold
ahold0 d_k0 d_done null null d_q0 d_nq0 hold
.model hold d_dff clk_delay=1n set_delay=1n reset_delay=1n
adrive [d_o5 d_o4 d_o3 d_o2 d_o1 d_q0 d_nq0] [o5 o4 o3 o2 o1 q0 nq0] hold_out
.model hold_out dac_bridge out_low=0 out_high=1.8 t_rise=2n t_fall=2n
.ends

* the logic's outputs once calibration is done, as the core takes them (inverted): trim at the
* reset code 100000, half-step off, integrator out of reset; park and fwd_en follow txen as they
* do once a burst is armed
.subckt held_logic txen a_trim5 a_trim4 a_trim3 a_trim2 a_trim1 a_trim0 a_half a_rst a_park a_strobe
+ a_fwd_en vdd=1.8
vhigh high 0 {vdd}
vtrim5 a_trim5 0 0
vtrim4 a_trim4 high 0
vtrim3 a_trim3 high 0
vtrim2 a_trim2 high 0
vtrim1 a_trim1 high 0
vtrim0 a_trim0 high 0
vhalf a_half high 0
vrst a_rst high 0
vstrobe a_strobe high 0
epark a_park 0 txen 0 1
efwd a_fwd_en high txen 0 -1
.ends
