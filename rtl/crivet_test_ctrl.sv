// Serial key decoder that steps the CRIVET test enable and select with break before make.

module crivet_test_ctrl (
    input  logic       RST_N,
    input  logic       TST_CSB,
    input  logic       TST_SCK,
    input  logic       TST_SDI,
    output logic       test_en,
    output logic [1:0] sel
);

  localparam logic [11:0] KEY = 12'hC5A;
  localparam logic [4:0] FRAME_EDGES = 5'd16;

  logic [15:0] frame;
  logic [4:0]  edges;         // saturates at 17
  logic        frame_open;    // cleared while TST_CSB is high
  logic [1:0]  step;          // closing edges still to come
  logic [2:0]  command;
  logic        frame_reset_n;
  logic        accept;

  // FRAME START
  // A frame that is broken by TST_CSB without any closing edge must not merge with the next one,
  // so TST_CSB clears this flag asynchronously and the first edge of every frame restarts the count.
  assign frame_reset_n = RST_N & ~TST_CSB;

  always_ff @(posedge TST_SCK or negedge frame_reset_n) begin
    if (!frame_reset_n) frame_open <= 1'b0;
    else frame_open <= 1'b1;
  end

  // SHIFT AND COUNT
  always_ff @(posedge TST_SCK or negedge RST_N) begin
    if (!RST_N) begin
      frame <= '0;
      edges <= '0;
    end else if (!TST_CSB) begin
      frame <= {frame[14:0], TST_SDI};
      if (!frame_open) edges <= 5'd1;
      else if (edges <= FRAME_EDGES) edges <= edges + 5'd1;
    end else begin
      edges <= '0;
    end
  end

  // COMMAND CHECK
  assign accept = (edges == FRAME_EDGES) && (frame[15:4] == KEY) && (frame[3:0] <= 4'd4);

  // BREAK BEFORE MAKE
  // The first closing edge judges the frame, so the count is read before the same edge clears it.
  always_ff @(posedge TST_SCK or negedge RST_N) begin
    if (!RST_N) begin
      step    <= '0;
      command <= '0;
      test_en <= 1'b0;
      sel     <= '0;
    end else if (!TST_CSB) begin
      step <= '0;
    end else if (step == 2'd0) begin
      if (accept) begin
        command <= frame[2:0];
        test_en <= 1'b0;
        step    <= 2'd2;
      end
    end else if (step == 2'd2) begin
      sel  <= (command == 3'd0) ? 2'd0 : 2'(command - 3'd1);
      step <= 2'd1;
    end else begin
      test_en <= (command != 3'd0);
      step    <= 2'd0;
    end
  end

endmodule
