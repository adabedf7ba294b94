`timescale 1ns / 1fs

module andpowerloop_tb;
  localparam int MAX_POINTS = 4096;

  logic txen;
  real vset, offset, amplitude, pout_dbm;
  logic tick;

  real times_ns[MAX_POINTS];
  real levels_v[MAX_POINTS];
  real slopes[MAX_POINTS];
  int enables[MAX_POINTS];
  int count, cursor;

  string stimulus_path, trace_path;
  int block, offset_uv, stimulus, trace;
  int periods;
  real sum_square, highest, lowest, block_start_ns;

  andpowerloop_model model (
      .txen(txen),
      .vset(vset),
      .offset(offset),
      .amplitude(amplitude),
      .pout_dbm(pout_dbm),
      .tick(tick)
  );

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("trace=%s", trace_path)
        || !$value$plusargs("block=%d", block) || !$value$plusargs("offset_uv=%d", offset_uv)) begin
      $display("model: give +stimulus=, +trace=, +block= and +offset_uv=");
      $fatal(1);
    end
    offset = 1e-6 * offset_uv;

    stimulus = $fopen(stimulus_path, "r");
    if (stimulus == 0) begin
      $display("model: no stimulus %s", stimulus_path);
      $fatal(1);
    end
    count = 0;
    while (count < MAX_POINTS && $fscanf(stimulus, "%f %f %d\n", times_ns[count], levels_v[count],
                                         enables[count]) == 3)
      count++;
    if (!$feof(stimulus) || count < 2) begin
      $display("model: unreadable stimulus %s after %0d points", stimulus_path, count);
      $fatal(1);
    end
    $fclose(stimulus);
    for (cursor = 0; cursor < count - 1; cursor++)
      slopes[cursor] = (levels_v[cursor+1] - levels_v[cursor]) / (times_ns[cursor+1] - times_ns[cursor]);
    slopes[count-1] = 0.0;
    cursor = 0;

    trace = $fopen(trace_path, "w");
    if (trace == 0) begin
      $display("model: cannot write %s", trace_path);
      $fatal(1);
    end
    $fdisplay(trace, "start_ns end_ns mean_dbm highest_dbm lowest_dbm");

    // set level interpolated and TXEN held between breakpoints, half a step away from the
    // model's own steps
    txen = enables[0] != 0;
    vset = levels_v[0];
    #(0.5e9 / model.CARRIER_HZ);
    forever begin
      while (cursor < count - 1 && times_ns[cursor+1] <= $realtime) cursor++;
      txen = enables[cursor] != 0;
      vset = levels_v[cursor] + slopes[cursor] * ($realtime - times_ns[cursor]);
      #(1e9 / model.CARRIER_HZ);
    end
  end

  // mean, highest and lowest power of each block of periods
  initial begin
    periods = 0;
    block_start_ns = 0.0;
    forever begin
      @(tick);
      if (periods == 0) begin
        sum_square = 0.0;
        highest = -1e9;
        lowest = 1e9;
      end
      sum_square += amplitude * amplitude;
      if (pout_dbm > highest) highest = pout_dbm;
      if (pout_dbm < lowest) lowest = pout_dbm;
      periods++;
      if (periods == block) begin
        $fdisplay(trace, "%.4f %.4f %.5f %.5f %.5f", block_start_ns, $realtime,
                  10.0 * $log10(sum_square / block / (2.0 * model.LOAD_OHM) / 1e-3), highest, lowest);
        block_start_ns = $realtime;
        periods = 0;
      end
      if ($realtime >= times_ns[count-1]) begin
        $fclose(trace);
        $finish;
      end
    end
  end
endmodule
