# Logic: burst arming with TXEN high across CALDONE

cal_sar drove the burst switches from CALDONE and TXEN alone (fwd_en = caldone && txen, park = caldone && !txen). With TXEN already high when CALDONE rose, fwd_en rose on the same clock edge and park never asserted, so the first burst started from the integrator's last search level, which can sit at a rail. The logic testbench held TXEN low at every CALDONE, so it passed.

A burst is now armed only once TXEN has been low after CALDONE. A latch (armed) is transparent while TXEN or EN is low and takes CALDONE. fwd_en is armed && txen, and park is caldone && !fwd_en, so the integrator stays parked until TXEN has fallen and risen again. The latch needs no clock, and EN low clears it through CALDONE, which the registers' asynchronous reset holds low. CALDONE is kept out of the latch gate. A first draft gated the latch with TXEN and CALDONE, and Yosys mapped it to a plain sky130_fd_sc_hd__dlxtp with CALDONE on D and a gate that CALDONE also closes, so CALDONE rising with TXEN high raced the gate closing and could have armed the burst.

The testbench case holds TXEN high from clock 150 of a search through CALDONE, checks park high and fwd_en low at CALDONE, 20 clocks later, after 577 us with the clock stopped and across the TXEN fall, and watches both between these points. A burst with fwd_en high and park low follows, then its end. The new testbench run against rtl/cal_sar.sv of 8c7cd80 (iverilog and vvp in a scratch folder) printed:

```
FAIL at 75164501 ns: TXEN high across CALDONE: at CALDONE rst_int 0, park 0, fwd_en 1 with TXEN 1
FAIL at 75184000 ns: TXEN high across CALDONE, 20 clocks on: park 0, fwd_en 1
FAIL at 75761000 ns: TXEN high across CALDONE, clock stopped: park 0, fwd_en 1
FAIL at 79800010 ns: TXEN high across CALDONE: park fell or fwd_en rose before the next TXEN rise
checks run: 3389
failures = 4
```

On the new logic the same testbench reads 3389 checks and 0 failures, and the reset testbench 0 unknown outputs.

The latch has no clock, so STA first left its input as an unconstrained endpoint and the flow's slack figures did not cover it. flow/cal_sar.sdc now bounds the path from CALDONE to the latch at half a clock, since TXEN changes on the falling edge and can rise no sooner. In the flow run on the new logic that path has 497.8 ns of slack at the slow corner, and the design's figures read 17.650 ns of setup slack, 0.289 ns of hold slack and no violations (17.661 ns, 0.295 ns and none on 8c7cd80). The latch output is left unconstrained because it changes only while TXEN is low, which holds fwd_en off by itself, or as EN falls.
