* andpowerloop top level

.subckt andpowerloop VBAT VDD VSS RFINP RFINN RFOUT VSETP VSETN VCM IBIAS EN TXEN CLK TRIMOVR
+ TRIMIN5 TRIMIN4 TRIMIN3 TRIMIN2 TRIMIN1 TRIMIN0 CALDONE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
xlogic EN TXEN CLK TRIMOVR TRIMIN5 TRIMIN4 TRIMIN3 TRIMIN2 TRIMIN1 TRIMIN0 cmp CALDONE
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 a_trim5 a_trim4 a_trim3 a_trim2 a_trim1 a_trim0
+ a_half a_rst a_park a_strobe a_fwd_en andpowerloop_logic
xcore VBAT VDD VSS RFINP RFINN RFOUT VSETP VSETN VCM IBIAS
+ a_trim5 a_trim4 a_trim3 a_trim2 a_trim1 a_trim0 a_half a_rst a_park a_strobe a_fwd_en cmp andpowerloop_core
.ends

* everything but the logic; the a_ inputs are the inverted logic outputs at 0 and 1.8 V
.subckt andpowerloop_core VBAT VDD VSS RFINP RFINN RFOUT VSETP VSETN VCM IBIAS
+ a_trim5 a_trim4 a_trim3 a_trim2 a_trim1 a_trim0 a_half a_rst a_park a_strobe a_fwd_en cmp
xfront VDD VSS RFOUT VSETP VSETN VCM a_trim5 a_trim4 a_trim3 a_trim2 a_trim1 a_trim0
+ a_half a_rst a_park a_strobe a_fwd_en cmp vctrl fwd_en vth ibdet ibamp andpowerloop_front

* forward path
xdist VBAT VDD VSS vctrl fwd_en IBIAS ibdet ibamp vth ictla ictlb ibiasa ibiasb off distributor
xbiasa VBAT VSS RFINP RFINN ictla ibiasa off gpa gna biasgen
xbiasb VBAT VSS RFINP RFINN ictlb ibiasb off gpb gnb biasgen
xdriva VBAT VSS RFINP RFINN gpa gna off dpa dna driver
xdrivb VBAT VSS RFINP RFINN gpb gnb off dpb dnb driver
xcomb VBAT VSS dpa dna dpb dnb RFOUT combiner
.ends

* the 1.8 V domain with the logic, as the calibration bench runs it without the forward path
.subckt andpowerloop_control VDD VSS RFOUT VSETP VSETN VCM EN TXEN CLK TRIMOVR
+ TRIMIN5 TRIMIN4 TRIMIN3 TRIMIN2 TRIMIN1 TRIMIN0 CALDONE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ vctrl fwd_en vth ibdet ibamp
xlogic EN TXEN CLK TRIMOVR TRIMIN5 TRIMIN4 TRIMIN3 TRIMIN2 TRIMIN1 TRIMIN0 cmp CALDONE
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 a_trim5 a_trim4 a_trim3 a_trim2 a_trim1 a_trim0
+ a_half a_rst a_park a_strobe a_fwd_en andpowerloop_logic
xfront VDD VSS RFOUT VSETP VSETN VCM a_trim5 a_trim4 a_trim3 a_trim2 a_trim1 a_trim0
+ a_half a_rst a_park a_strobe a_fwd_en cmp vctrl fwd_en vth ibdet ibamp andpowerloop_front
.ends

* calibration logic, co-simulated; the deck supplies the cal_sar_cosim model
.subckt andpowerloop_logic EN TXEN CLK TRIMOVR TRIMIN5 TRIMIN4 TRIMIN3 TRIMIN2 TRIMIN1 TRIMIN0 cmp
+ CALDONE TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 a_trim5 a_trim4 a_trim3 a_trim2 a_trim1 a_trim0
+ a_half a_rst a_park a_strobe a_fwd_en
alogic_in [CLK EN TXEN cmp TRIMOVR TRIMIN5 TRIMIN4 TRIMIN3 TRIMIN2 TRIMIN1 TRIMIN0]
+ [d_clk d_en d_txen d_cmp d_trimovr d_trimin5 d_trimin4 d_trimin3 d_trimin2 d_trimin1 d_trimin0] logic_in
alogic [d_clk d_en d_txen d_cmp d_trimovr d_trimin5 d_trimin4 d_trimin3 d_trimin2 d_trimin1 d_trimin0]
+ [d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_half d_rst d_park d_strobe d_fwd_en d_caldone] cal_sar_cosim
.model logic_in adc_bridge in_low=0.6 in_high=1.2

* outputs: digital inversion, then the front end's kit inverters give real edges and drive
anot_trim5 d_trim5 n_trim5 logic_not
anot_trim4 d_trim4 n_trim4 logic_not
anot_trim3 d_trim3 n_trim3 logic_not
anot_trim2 d_trim2 n_trim2 logic_not
anot_trim1 d_trim1 n_trim1 logic_not
anot_trim0 d_trim0 n_trim0 logic_not
anot_half d_half n_half logic_not
anot_rst d_rst n_rst logic_not
anot_park d_park n_park logic_not
anot_strobe d_strobe n_strobe logic_not
anot_fwd_en d_fwd_en n_fwd_en logic_not
.model logic_not d_inverter rise_delay=100p fall_delay=100p
aout [n_trim5 n_trim4 n_trim3 n_trim2 n_trim1 n_trim0 n_half n_rst n_park n_strobe n_fwd_en]
+ [a_trim5 a_trim4 a_trim3 a_trim2 a_trim1 a_trim0 a_half a_rst a_park a_strobe a_fwd_en] logic_out
aport [d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_caldone]
+ [TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 CALDONE] logic_out
.model logic_out dac_bridge out_low=0 out_high=1.8 t_rise=0.5n t_fall=0.5n input_load=1e-15
.ends

* detector, error amplifier and comparator behind the logic's buffers
.subckt andpowerloop_front VDD VSS RFOUT VSETP VSETN VCM a_trim5 a_trim4 a_trim3 a_trim2 a_trim1 a_trim0
+ a_half a_rst a_park a_strobe a_fwd_en cmp vctrl fwd_en vth ibdet ibamp
xbuf_t5 a_trim5 VSS VSS VDD VDD t5 sky130_fd_sc_hd__inv_2
xbuf_t4 a_trim4 VSS VSS VDD VDD t4 sky130_fd_sc_hd__inv_2
xbuf_t3 a_trim3 VSS VSS VDD VDD t3 sky130_fd_sc_hd__inv_2
xbuf_t2 a_trim2 VSS VSS VDD VDD t2 sky130_fd_sc_hd__inv_2
xbuf_t1 a_trim1 VSS VSS VDD VDD t1 sky130_fd_sc_hd__inv_2
xbuf_t0 a_trim0 VSS VSS VDD VDD t0 sky130_fd_sc_hd__inv_2
xbuf_half a_half VSS VSS VDD VDD half sky130_fd_sc_hd__inv_2
xbuf_rst a_rst VSS VSS VDD VDD rst sky130_fd_sc_hd__inv_2
xbuf_park a_park VSS VSS VDD VDD park sky130_fd_sc_hd__inv_2
xbuf_strobe a_strobe VSS VSS VDD VDD strobe sky130_fd_sc_hd__inv_2
xbuf_fwd a_fwd_en VSS VSS VDD VDD fwd_en sky130_fd_sc_hd__inv_2

* detector, replica and trim
xdet VDD VSS RFOUT VSETP VSETN VCM vdet vrep ibdet t0 t1 t2 t3 t4 t5 half detcore

* error amplifier and comparator
xamp VDD VSS vdet vrep vctrl vref rst park vth ibamp VSETP VSETN erramp
xcmp VDD VSS vctrl vref strobe cmp comparator
.ends
