`timescale 1ns / 1ps

module cal_sar_tb;

  localparam real PERIOD_NS = 1000.0;
  localparam real STEP_V = 0.4e-3;
  // the comparator's share of the offset budget (0.02 mV) times the least integrator gain of 300
  localparam real COMPARATOR_OFFSET_V = 6e-3;
  localparam int SETTLE = 16;
  localparam int SLOT = 32;
  localparam int DONE_CLOCKS = 208;

  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic       txen = 1'b0;
  logic       trimovr = 1'b0;
  logic [5:0] trimin = '0;
  logic       cmp;
  logic [5:0] trim;
  logic       half, rst_int, park, strobe, fwd_en, caldone;

  cal_sar dut (.*);

  front_model #(.STEP_V(STEP_V), .PERIOD_NS(PERIOD_NS)) front (
      .trim, .half, .rst_int, .park, .strobe, .cmp
  );

  // EN drops, in clocks after EN
  int stops[7] = '{5, 16, 17, 47, 48, 100, 207};

  int failures = 0;
  int checks = 0;

  // park and fwd_en while no burst is armed
  bit unarmed = 1'b0;
  bit unarmed_ok = 1'b1;
  always @(park or fwd_en or unarmed)
    if (unarmed && (park !== 1'b1 || fwd_en !== 1'b0)) unarmed_ok = 1'b0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0t ns: %s", $realtime, what);
    end
  endtask

  // clock, stopped low
  bit running = 1'b1;
  initial forever begin
    #(PERIOD_NS / 2);
    if (running || clk) clk = !clk;
  end

  int edges = 0;
  always @(posedge clk) edges++;

  task automatic stop_clock();
    if (clk) @(negedge clk);
    running = 1'b0;
  endtask

  task automatic start_clock();
    running = 1'b1;
    @(negedge clk);
  endtask

  // search schedule after the nth rising edge since EN
  function automatic bit expect_reset(int n);
    if (n < SETTLE) return 1'b1;
    if (n >= DONE_CLOCKS) return 1'b0;
    return (n - SETTLE) % SLOT == 0;
  endfunction

  function automatic bit expect_strobe(int n);
    if (n < SETTLE || n >= DONE_CLOCKS) return 1'b0;
    return (n - SETTLE) % SLOT == SLOT - 1;
  endfunction

  function automatic int expected_code(real offset_v);
    int code = $rtoi($floor(31.5 + offset_v / STEP_V + 0.5));
    if (code < 0) return 0;
    if (code > 63) return 63;
    return code;
  endfunction

  // outputs while EN is low, with or without a clock
  task automatic check_disabled(input string label);
    check(rst_int === 1'b1, $sformatf("%s: integrator not held in reset with EN low", label));
    check(fwd_en === 1'b0, $sformatf("%s: forward path enabled with EN low", label));
    check(caldone === 1'b0, $sformatf("%s: CALDONE high with EN low", label));
  endtask

  // one search from a rising EN, or a stop after stop_after clocks
  task automatic calibrate(input real offset_v, input real comparator_v, input string label,
                           output int kept, input int stop_after = 0);
    int done_at = 0;
    bit schedule_ok = 1'b1;
    bit half_ok = 1'b1;
    bit burst_ok = 1'b1;
    realtime enabled_ns;

    en = 1'b0;
    front.offset_v = offset_v;
    front.comparator_offset_v = comparator_v;
    repeat (2) @(negedge clk);
    check_disabled(label);

    en = 1'b1;
    enabled_ns = $realtime;
    edges = 0;
    #1;
    check(rst_int === 1'b1 && caldone === 1'b0,
          $sformatf("%s: integrator reset and CALDONE low expected after EN", label));

    while (done_at == 0 && edges < DONE_CLOCKS + 8) begin
      @(posedge clk);
      #1;
      if (stop_after > 0 && edges == stop_after) begin
        @(negedge clk);
        en = 1'b0;
        #1;
        check_disabled($sformatf("%s, EN dropped after %0d clocks", label, stop_after));
        kept = -1;
        return;
      end
      if (caldone === 1'b1) done_at = edges;
      if (rst_int !== expect_reset(edges) || strobe !== expect_strobe(edges)) begin
        if (schedule_ok)
          $display("%s: clock %0d: rst_int %b, strobe %b", label, edges, rst_int, strobe);
        schedule_ok = 1'b0;
      end
      if (edges >= SETTLE && edges < DONE_CLOCKS && half !== 1'b1) half_ok = 1'b0;
      if (caldone !== 1'b1 && (fwd_en !== 1'b0 || park !== 1'b0)) burst_ok = 1'b0;
      if (trimovr === 1'b1 && trim !== trimin) burst_ok = 1'b0;
    end

    check(done_at == DONE_CLOCKS,
          $sformatf("%s: CALDONE after %0d clocks, %0d expected", label, done_at, DONE_CLOCKS));
    check($realtime - enabled_ns <= DONE_CLOCKS * PERIOD_NS + 2.0,
          $sformatf("%s: CALDONE %0.1f us after EN", label, ($realtime - enabled_ns) / 1e3));
    check(schedule_ok, $sformatf("%s: reset and strobe off the 16 + 6 x 32 schedule", label));
    check(half_ok, $sformatf("%s: half-step element off during the search", label));
    check(burst_ok, $sformatf("%s: forward path, park or override wrong during the search", label));
    check(half === 1'b0, $sformatf("%s: half-step element still on after CALDONE", label));
    check(rst_int === 1'b0 && park === 1'b1 && fwd_en === 1'b0,
          $sformatf("%s: at CALDONE rst_int %b, park %b, fwd_en %b with TXEN %b",
                    label, rst_int, park, fwd_en, txen));
    kept = trimovr === 1'b1 ? -1 : int'(trim);
  endtask

  initial begin
    int kept;
    int reference;
    real offset_v;
    logic [5:0] overrides[5];

    $timeformat(-9, 0, "", 0);
    #(PERIOD_NS * 3);

    // kept code at offsets 0.1 step either side of every code boundary, comparator offset both ways
    for (int k = -32; k <= 32; k++) begin
      for (int side = -1; side <= 1; side += 2) begin
        offset_v = (k + 0.1 * side) * STEP_V;
        for (int sense = -1; sense <= 1; sense += 2) begin
          calibrate(offset_v, sense * COMPARATOR_OFFSET_V,
                    $sformatf("offset %+0.1f steps", k + 0.1 * side), kept);
          check(kept == expected_code(offset_v),
                $sformatf("offset %+0.1f steps, comparator %+0.0f mV: kept code %0d, %0d expected",
                          k + 0.1 * side, sense * 6.0, kept, expected_code(offset_v)));
        end
      end
    end

    // EN dropped at points of the search, then a full calibration at another offset
    foreach (stops[i]) begin
      calibrate(7.3 * STEP_V, COMPARATOR_OFFSET_V, "first search", kept, stops[i]);
      repeat (3) @(negedge clk);
      check_disabled($sformatf("EN low for 3 clocks after %0d", stops[i]));
      calibrate(-11.6 * STEP_V, COMPARATOR_OFFSET_V,
                $sformatf("search after a stop at %0d", stops[i]), kept);
      check(kept == expected_code(-11.6 * STEP_V),
            $sformatf("search after a stop at %0d: kept code %0d, %0d expected",
                      stops[i], kept, expected_code(-11.6 * STEP_V)));
    end

    // bursts with the clock stopped after CALDONE
    calibrate(3.1 * STEP_V, -COMPARATOR_OFFSET_V, "before bursts", reference);
    stop_clock();
    for (int burst = 0; burst < 4; burst++) begin
      txen = 1'b1;
      #10;
      check(fwd_en === 1'b1 && park === 1'b0 && rst_int === 1'b0,
            $sformatf("TXEN rise %0d, clock stopped: fwd_en %b, park %b, rst_int %b",
                      burst, fwd_en, park, rst_int));
      #(PERIOD_NS * 577);
      check(fwd_en === 1'b1 && caldone === 1'b1 && trim == reference[5:0],
            $sformatf("burst %0d, clock stopped: state lost during the burst", burst));
      txen = 1'b0;
      #10;
      check(fwd_en === 1'b0 && park === 1'b1 && rst_int === 1'b0,
            $sformatf("TXEN fall %0d, clock stopped: fwd_en %b, park %b, rst_int %b",
                      burst, fwd_en, park, rst_int));
      #(PERIOD_NS * 4039);
      check(park === 1'b1 && caldone === 1'b1 && half === 1'b0 && trim == reference[5:0],
            $sformatf("between bursts %0d, clock stopped: state lost", burst));
    end

    // EN dropped in a burst with the clock stopped
    txen = 1'b1;
    #10;
    en = 1'b0;
    #10;
    check_disabled("EN dropped in a burst, clock stopped");
    check(park === 1'b0, "EN dropped in a burst, clock stopped: integrator parked instead of reset");
    txen = 1'b0;
    start_clock();

    // TXEN high across CALDONE: parked until TXEN falls and rises again
    fork
      calibrate(13.4 * STEP_V, COMPARATOR_OFFSET_V, "TXEN high across CALDONE", reference);
      begin
        repeat (150) @(negedge clk);
        txen = 1'b1;
        @(posedge caldone);
        unarmed = 1'b1;
      end
    join
    check(reference == expected_code(13.4 * STEP_V),
          $sformatf("TXEN high across CALDONE: kept code %0d, %0d expected",
                    reference, expected_code(13.4 * STEP_V)));
    repeat (20) @(negedge clk);
    check(park === 1'b1 && fwd_en === 1'b0,
          $sformatf("TXEN high across CALDONE, 20 clocks on: park %b, fwd_en %b", park, fwd_en));
    stop_clock();
    #(PERIOD_NS * 577);
    check(park === 1'b1 && fwd_en === 1'b0,
          $sformatf("TXEN high across CALDONE, clock stopped: park %b, fwd_en %b", park, fwd_en));
    txen = 1'b0;
    #10;
    check(park === 1'b1 && fwd_en === 1'b0 && rst_int === 1'b0,
          $sformatf("TXEN fall after CALDONE: park %b, fwd_en %b, rst_int %b", park, fwd_en, rst_int));
    #(PERIOD_NS * 4039);
    unarmed = 1'b0;
    check(unarmed_ok, "TXEN high across CALDONE: park fell or fwd_en rose before the next TXEN rise");

    txen = 1'b1;
    #10;
    check(fwd_en === 1'b1 && park === 1'b0 && rst_int === 1'b0,
          $sformatf("first burst after CALDONE: fwd_en %b, park %b, rst_int %b", fwd_en, park, rst_int));
    #(PERIOD_NS * 577);
    check(fwd_en === 1'b1 && caldone === 1'b1 && trim == reference[5:0],
          "first burst after CALDONE: state lost during the burst");
    txen = 1'b0;
    #10;
    check(fwd_en === 1'b0 && park === 1'b1 && rst_int === 1'b0,
          $sformatf("end of the first burst: fwd_en %b, park %b, rst_int %b", fwd_en, park, rst_int));
    start_clock();

    // TXEN pulsed during the search is ignored
    fork
      calibrate(-5.1 * STEP_V, COMPARATOR_OFFSET_V, "TXEN pulse in the search", kept);
      begin
        repeat (50) @(negedge clk);
        txen = 1'b1;
        repeat (100) @(negedge clk);
        txen = 1'b0;
      end
    join
    check(kept == expected_code(-5.1 * STEP_V),
          $sformatf("TXEN pulse in the search: kept code %0d, %0d expected",
                    kept, expected_code(-5.1 * STEP_V)));

    // trim override after CALDONE, clock running then stopped
    calibrate(-17.9 * STEP_V, -COMPARATOR_OFFSET_V, "before the override", reference);
    overrides = '{6'd0, 6'd63, 6'd21, 6'd42, reference[5:0] ^ 6'd1};
    for (int pass = 0; pass < 2; pass++) begin
      if (pass == 1) stop_clock();
      foreach (overrides[i]) begin
        trimin = overrides[i];
        trimovr = 1'b1;
        #10;
        check(trim === trimin, $sformatf("override %0d: TRIM %0d", trimin, trim));
        repeat (3) #(PERIOD_NS);
        check(trim === trimin && half === 1'b0 && caldone === 1'b1,
              $sformatf("override %0d held: TRIM %0d, half %b", trimin, trim, half));
        trimovr = 1'b0;
        #10;
        check(trim == reference[5:0],
              $sformatf("override %0d released: TRIM %0d, kept %0d", trimin, trim, reference));
      end
    end
    start_clock();

    // override held through a whole search
    trimin = 6'd13;
    trimovr = 1'b1;
    calibrate(9.9 * STEP_V, COMPARATOR_OFFSET_V, "override through the search", kept);
    trimovr = 1'b0;
    #10;
    check(!$isunknown(trim), "override through the search: TRIM unknown once released");

    $display("checks run: %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // switches that never act together
  always @(rst_int or park or fwd_en)
    if (en === 1'b1 && ((rst_int && park) || (park && fwd_en) || (rst_int && fwd_en))) begin
      #1;
      if ((rst_int && park) || (park && fwd_en) || (rst_int && fwd_en))
        check(1'b0, $sformatf("rst_int %b, park %b, fwd_en %b together", rst_int, park, fwd_en));
    end

endmodule
