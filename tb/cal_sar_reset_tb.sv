`timescale 1ns / 1ps

module cal_sar_reset_tb;

  localparam real PERIOD_NS = 1000.0;
  localparam int OUTPUTS = 12;

  // inputs start unknown like the registers, and are driven only from the reset on
  logic       clk, en, txen, cmp, trimovr;
  logic [5:0] trimin;
  logic [5:0] trim;
  logic       half, rst_int, park, strobe, fwd_en, caldone;

  cal_sar dut (.*);

  logic [OUTPUTS-1:0] unknown = '0;
  string names[OUTPUTS] = '{"caldone", "fwd_en", "strobe", "park", "rst_int", "half",
                            "trim[0]", "trim[1]", "trim[2]", "trim[3]", "trim[4]", "trim[5]"};
  bit running = 1'b0;

  task automatic sample();
    logic [OUTPUTS-1:0] value;
    value = {trim, half, rst_int, park, strobe, fwd_en, caldone};
    for (int i = 0; i < OUTPUTS; i++)
      if ($isunknown(value[i])) unknown[i] = 1'b1;
  endtask

  initial forever begin
    #(PERIOD_NS / 2);
    if (running || clk === 1'b1) clk = !clk;
  end

  // comparator decisions alternate from strobe to strobe
  always @(posedge strobe) cmp <= #20 !cmp;

  initial begin
    #100;

    // EN falls from unknown with the clock stopped
    en = 1'b0;
    clk = 1'b0;
    txen = 1'b0;
    cmp = 1'b0;
    trimovr = 1'b0;
    trimin = 6'd0;
    #1;
    sample();

    running = 1'b1;
    repeat (3) begin
      @(posedge clk);
      #1;
      sample();
    end

    // a whole search
    @(negedge clk);
    en = 1'b1;
    #1;
    sample();
    repeat (220) begin
      @(posedge clk);
      #1;
      sample();
      @(negedge clk);
      #1;
      sample();
    end

    // bursts and the override with the clock stopped
    running = 1'b0;
    foreach (trimin[i]) begin
      txen = !txen;
      #10;
      sample();
      trimovr = 1'b1;
      trimin = 6'd1 << i;
      #10;
      sample();
      trimovr = 1'b0;
      #10;
      sample();
    end
    en = 1'b0;
    #10;
    sample();

    for (int i = 0; i < OUTPUTS; i++)
      if (unknown[i]) $display("unknown: %s", names[i]);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
