// Self-checking testbench of the SAFRO model's enable

`timescale 1ps / 1fs

module safro_enable_tb;

  real vc = 0.9;
  real vdd = 1.8;
  logic en = 1'b0;
  logic out;
  logic rdy;

  safro_vco dut (.vc(vc), .vdd(vdd), .en(en), .out(out), .rdy(rdy));

  // limits (s) and edge counts
  localparam real FIRST_RISE = 150e-9;
  localparam real SHORTEST = 0.9;
  localparam int CLOSE_EDGES = 1;
  localparam int HOLD_EDGES = 1;

  int failures = 0;
  int wake_edges;
  real half;
  real worst_first_rise = 0.0;
  real least_warning = 1e9;

  task automatic fail(input string reason);
    failures++;
    $display("failure: %0s at %.3f ns", reason, $realtime / 1ns);
  endtask

  // pulse widths
  realtime last_edge = -1.0;

  always @(out) begin
    if (last_edge >= 0.0 && $realtime - last_edge < SHORTEST * half * 1s)
      fail($sformatf("OUT %0s for %.3f ns, settled %.3f ns", out ? "low" : "high",
                     ($realtime - last_edge) / 1ns, half * 1e9));
    last_edge = $realtime;
  end

  // first rise and RDY at each wake
  realtime woken = -1.0;
  realtime last_rise = -1.0;

  // Rises while GATE closes, with RDY already low, are the stop's last ones and not a wake's first.
  always @(posedge out) begin
    if (woken >= 0.0 && !(dut.gate && !rdy)) begin
      if ($realtime - woken > worst_first_rise * 1s)
        worst_first_rise = ($realtime - woken) / 1s;
      if ($realtime - woken > FIRST_RISE * 1s)
        fail($sformatf("first OUT rise %.3f ns after EN", ($realtime - woken) / 1ns));
      if (rdy !== 1'b1)
        fail("RDY not yet high at OUT's first rise");
      woken = -1.0;
    end
    if (!dut.gate)
      fail("OUT rose with GATE low");
    last_rise = $realtime;
  end

  // edge counts of the control block on CLK's fall
  int since_reset = -1;
  int since_ready = -1;
  int since_gate = -1;

  always @(posedge dut.rst_n)
    since_reset = 0;

  always @(negedge dut.clk) begin
    if (since_reset >= 0)
      since_reset++;
    if (since_ready >= 0)
      since_ready++;
    if (since_gate >= 0)
      since_gate++;
  end

  always @(posedge dut.gate) begin
    #0;
    if (since_reset >= 0 && since_reset != wake_edges)
      fail($sformatf("GATE opened %0d edges after reset, %0d expected", since_reset, wake_edges));
    since_reset = -1;
  end

  realtime ready_fell = -1.0;
  realtime closed = -1.0;
  real warning;

  always @(negedge rdy) begin
    #0;
    since_ready = 0;
    ready_fell = $realtime;
  end

  // Edges at time zero are the registers leaving x.
  always @(negedge dut.gate) begin
    #0;
    if ($realtime > 0.0) begin
      if (since_ready != CLOSE_EDGES)
        fail($sformatf("GATE closed %0d edges after RDY fell, %0d expected", since_ready, CLOSE_EDGES));
      // RDY's warning, from its fall to OUT's last rise, in periods
      warning = (last_rise - ready_fell) / 1s / (2.0 * half);
      if (warning < 0.499)
        fail($sformatf("RDY fell only %.3f periods before OUT's last rise", warning));
      if (warning < least_warning)
        least_warning = warning;
    end
    since_ready = -1;
    since_gate = 0;
    closed = $realtime;
  end

  always @(posedge dut.run_n) begin
    #0;
    if ($realtime > 0.0 && since_gate >= 0 && since_gate < HOLD_EDGES)
      fail($sformatf("RUN fell %0d edges after GATE closed, %0d expected", since_gate, HOLD_EDGES));
    since_gate = -1;
  end

  // stimulus
  task automatic wake;
    en = 1'b1;
    woken = $realtime;
  endtask

  // EN falls at a phase of OUT's period after one of its rises, and OUT must then stop
  task automatic sleep(input real phase);
    @(posedge out);
    #(phase * 2.0 * half * 1s);
    en = 1'b0;
  endtask

  task automatic settle(input int periods);
    #(periods * 2.0 * half * 1s);
  endtask

  task automatic stopped(input string when);
    #((dut.rail_stop + 20.0 * 2.0 * half) * 1s);
    if (dut.gate !== 1'b0 || rdy !== 1'b0 || out !== 1'b0)
      fail($sformatf("GATE, RDY or OUT still high %0s", when));
    if (last_rise > closed)
      fail($sformatf("OUT rose after GATE closed %0s", when));
  endtask

  real phases [4] = '{0.0, 0.25, 0.5, 0.75};
  real starts [2] = '{2e-9, 8e-9};

  initial begin
    void'($value$plusargs("vc=%f", vc));
    void'($value$plusargs("vdd=%f", vdd));
    wake_edges = dut.control.COUNT + 2;
    #1;
    half = 0.5 / dut.frequency(vc, vdd);
    $display("frequency_mhz = %.4f", 1e-6 / (2.0 * half));

    foreach (starts[start]) begin
      dut.rail_start = starts[start];
      #(100e-9 * 1s);

      // wakes from a stopped ring, and stops at four phases of OUT
      foreach (phases[phase]) begin
        wake();
        settle(30);
        sleep(phases[phase]);
        stopped("after a stop from a running ring");
      end

      // a wake while the rail still discharges, before the detector resets the block
      wake();
      settle(30);
      sleep(0.3);
      #(2e-9 * 1s);
      @(posedge dut.run_n);
      #(0.3 * dut.rail_stop * 1s);
      wake();
      settle(30);

      // EN back while GATE closes, which must count again
      sleep(0.6);
      #(3.0 * half * 1s);
      wake();
      settle(30);

      // EN gone during the count
      sleep(0.1);
      stopped("after a stop");
      // EN falls one period after the ring starts, so that the synchronised EN is high for one edge only.
      wake();
      #((dut.rail_start + 2.0 * half) * 1s);
      en = 1'b0;
      woken = -1.0;
      stopped("after a wake cut short");
    end

    $display("first_rise_ns = %.4f", worst_first_rise * 1e9);
    $display("ready_warning_periods = %.4f", least_warning);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
