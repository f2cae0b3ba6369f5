// SAFRO enable control
//
// The oscillator's own clock runs this block, and every register moves on CLK's fall, which is OUT's fall, so
// GATE only ever changes while OUT is low. EN is synchronised by two registers, and once it is seen high the
// block counts COUNT edges, then opens GATE and raises RDY together. When the synchronised EN falls, RDY drops
// first, GATE closes on the next edge, so OUT rises once more after RDY, and the rail is held on (run_n low) for
// one more edge after that.

module safro_ctrl #(
  parameter int COUNT = 2
) (
  input  logic clk,
  input  logic rst_n,
  input  logic en,
  output logic gate,
  output logic rdy,
  output logic run_n
);

  localparam logic [1:0] LAST = 2'(COUNT - 1);

  // opened: step 0 is open, 1 has RDY low with GATE still open, 2 is the edge after GATE has closed
  logic en_meta;
  logic en_sync;
  logic opened;
  logic [1:0] step;
  logic busy;

  logic opened_next;
  logic [1:0] step_next;
  logic busy_next;

  always_comb begin
    opened_next = opened;
    step_next = step;
    busy_next = 1'b1;
    if (!opened) begin
      busy_next = en_sync;
      if (!en_sync) begin
        step_next = '0;
      end else if (step == LAST) begin
        opened_next = 1'b1;
        step_next = '0;
      end else begin
        step_next = step + 2'd1;
      end
    end else if (step == 2'd0) begin
      if (!en_sync)
        step_next = 2'd1;
    end else if (step != 2'd2) begin
      step_next = step + 2'd1;
    end else begin
      // A wake that came while closing starts a fresh count here.
      opened_next = 1'b0;
      step_next = '0;
      busy_next = en_sync;
    end
  end

  // GATE and RDY are registers of their own that feed nothing inside, so that each drives only its pin.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
      opened <= 1'b0;
      step <= '0;
      busy <= 1'b0;
      gate <= 1'b0;
      rdy <= 1'b0;
    end else begin
      en_meta <= en;
      en_sync <= en_meta;
      opened <= opened_next;
      step <= step_next;
      busy <= busy_next;
      gate <= opened_next && !step_next[1];
      rdy <= opened_next && step_next == 2'd0;
    end

  // Raw EN starts the rail while the ring, and so the clock, is still stopped.
  assign run_n = ~(en | busy);

endmodule
