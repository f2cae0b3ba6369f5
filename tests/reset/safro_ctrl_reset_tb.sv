// Reset test of safro_ctrl alone: no output is ever x or z, in reset or after it

`timescale 1ps / 1fs

module safro_ctrl_reset_tb;

  localparam realtime PERIOD = 2250;

  logic clk = 1'b0;
  logic rst_n;
  logic en = 1'b0;
  logic gate;
  logic rdy;
  logic run_n;

  // EN held low (0), held high (1) or random (2)
  int mode = 0;
  int seed = 1;
  int unknowns = 0;
  int checks = 0;

  safro_ctrl dut (.clk(clk), .rst_n(rst_n), .en(en), .gate(gate), .rdy(rdy), .run_n(run_n));

  task automatic check(input string when);
    checks++;
    if ((^{gate, rdy, run_n}) === 1'bx) begin
      unknowns++;
      $display("unknown: gate %b, rdy %b, run_n %b %0s at %.3f ns", gate, rdy, run_n, when, $realtime / 1000.0);
    end
  endtask

  task automatic drive;
    if (mode < 2)
      en = 1'(mode);
    else
      en = 1'($urandom(seed) % 2);
  endtask

  always @(gate or rdy or run_n)
    if ($realtime > 0)
      check("on a change");

  initial begin
    void'($value$plusargs("mode=%d", mode));
    void'($value$plusargs("seed=%d", seed));
    drive();
    // Asserted one delta into time zero, once the block's registers wait for the edge
    #0 rst_n = 1'b0;
    #1;
    check("at the start of reset");

    // in reset with the clock stopped, then running
    repeat (3) begin
      #(PERIOD * 2);
      drive();
      check("in reset, clock stopped");
    end
    repeat (10) begin
      #(PERIOD / 2) clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
      #1 check("in reset");
      drive();
    end

    // released between edges, then 400 cycles
    #(PERIOD / 4) rst_n = 1'b1;
    repeat (400) begin
      #(PERIOD / 2) clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
      #1 check("after release");
      if (mode == 2 && $urandom(seed) % 4 == 0)
        drive();
    end

    $display("mode %0d: %0d checks", mode, checks);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
