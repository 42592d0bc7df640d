`timescale 1ns / 1ps

module tb_crivet_test_ctrl;

  localparam logic [11:0] KEY = 12'hC5A;
  localparam int HALF_PERIOD = 50;

  logic       rst_n = 1'b1;
  logic       csb = 1'b1;
  logic       sck = 1'b0;
  logic       sdi = 1'b0;
  logic       test_en;
  logic [1:0] sel;

  int failures = 0;
  int unknown_outputs = 0;
  int checks = 0;
  int seed;

  crivet_test_ctrl dut (
      .RST_N  (rst_n),
      .TST_CSB(csb),
      .TST_SCK(sck),
      .TST_SDI(sdi),
      .test_en(test_en),
      .sel    (sel)
  );

  // REFERENCE MODEL
  // The frame is judged when TST_CSB rises, and a frame begins at its first edge with TST_CSB low.
  logic       model_en = 1'b0;
  logic [1:0] model_sel = 2'd0;
  logic [3:0] model_command;
  logic       model_pending = 1'b0;
  int         model_step = 0;
  int         model_count = 0;
  logic       model_in_frame = 1'b0;
  logic [31:0] model_bits;

  always @(negedge rst_n) begin
    model_en = 1'b0;
    model_sel = 2'd0;
    model_pending = 1'b0;
    model_step = 0;
    model_count = 0;
    model_in_frame = 1'b0;
  end

  always @(posedge csb) begin
    if (rst_n && model_in_frame) begin
      model_in_frame = 1'b0;
      model_command = model_bits[3:0];
      model_pending = model_count == 16 && model_bits[15:4] == KEY && model_bits[3:0] <= 4;
    end
  end

  always @(posedge sck) begin
    if (rst_n && !csb) begin
      if (!model_in_frame) begin
        model_in_frame = 1'b1;
        model_count = 0;
        model_bits = '0;
        model_pending = 1'b0;
        model_step = 0;
      end
      model_bits = {model_bits[30:0], sdi};
      model_count = model_count + 1;
    end else if (rst_n) begin
      case (model_step)
        0:
        if (model_pending) begin
          model_pending = 1'b0;
          model_en = 1'b0;
          model_step = 1;
        end
        1: begin
          model_sel  = model_command == 0 ? 2'd0 : 2'(model_command - 1);
          model_step = 2;
        end
        default: begin
          model_en   = model_command != 0;
          model_step = 0;
        end
      endcase
    end
  end

  // CHECKS
  task automatic check(input string what);
    checks++;
    if (test_en !== model_en || sel !== model_sel) begin
      failures++;
      $display("FAIL %s: test_en=%b sel=%b, expected test_en=%b sel=%b at %0t", what, test_en, sel,
               model_en, model_sel, $time);
    end
  endtask

  task automatic check_known(input string what);
    if ($isunknown(test_en)) unknown_outputs++;
    if ($isunknown(sel[1])) unknown_outputs++;
    if ($isunknown(sel[0])) unknown_outputs++;
    if ($isunknown({test_en, sel})) $display("UNKNOWN %s: test_en=%b sel=%b at %0t", what, test_en, sel, $time);
  endtask

  // STIMULUS
  // Every rising edge is checked for break before make against the outputs just before it.
  task automatic clock_edge(input string what);
    logic       en_before;
    logic [1:0] sel_before;
    en_before  = test_en;
    sel_before = sel;
    #HALF_PERIOD sck = 1'b1;
    #5;
    checks++;
    if (sel !== sel_before && (en_before !== 1'b0 || test_en !== 1'b0)) begin
      failures++;
      $display("FAIL %s: sel changed %b -> %b with test_en %b -> %b at %0t", what, sel_before, sel,
               en_before, test_en, $time);
    end
    check(what);
    #(HALF_PERIOD - 5) sck = 1'b0;
  endtask

  task automatic shift_bits(input logic [31:0] bits, input int count, input string what);
    for (int i = count - 1; i >= 0; i--) begin
      #10 sdi = bits[i];
      clock_edge(what);
    end
  endtask

  task automatic send_bits(input logic [31:0] bits, input int count, input string what);
    #HALF_PERIOD csb = 1'b0;
    shift_bits(bits, count, what);
    #HALF_PERIOD csb = 1'b1;
    #10 check({what, ", frame end"});
  endtask

  task automatic closing_edges(input int count, input string what);
    for (int i = 0; i < count; i++) clock_edge($sformatf("%s, closing edge %0d", what, i + 1));
  endtask

  task automatic command(input logic [3:0] code, input string what);
    send_bits({16'h0, KEY, code}, 16, what);
    closing_edges(3, what);
  endtask

  task automatic expect_state(input logic en, input logic [1:0] code, input string what);
    checks++;
    if (test_en !== en || sel !== code) begin
      failures++;
      $display("FAIL %s: test_en=%b sel=%b, expected %b %b", what, test_en, sel, en, code);
    end
  endtask

  task automatic pulse_reset(input string what);
    #20 rst_n = 1'b0;
    #30 check_known(what);
    expect_state(1'b0, 2'd0, what);
    #20 rst_n = 1'b1;
  endtask

  initial begin
    // RESET
    #10 rst_n = 1'b0;
    #40 check_known("after reset");
    expect_state(1'b0, 2'd0, "after reset");
    #20 rst_n = 1'b1;
    closing_edges(3, "idle edges after reset");
    expect_state(1'b0, 2'd0, "idle edges after reset");

    // EVERY COMMAND
    command(4'd1, "command 1");
    expect_state(1'b1, 2'd0, "command 1, node A");
    command(4'd2, "command 2");
    expect_state(1'b1, 2'd1, "command 2, node B");
    command(4'd3, "command 3");
    expect_state(1'b1, 2'd2, "command 3, node C");
    command(4'd4, "command 4");
    expect_state(1'b1, 2'd3, "command 4, VREF");
    command(4'd0, "command 0");
    expect_state(1'b0, 2'd0, "command 0, exit");
    command(4'd3, "command 3 from exit");
    command(4'd1, "command 1 from node C");
    expect_state(1'b1, 2'd0, "command 1 from node C");

    // FRAMES THAT CHANGE NOTHING
    command(4'd3, "set node C");
    send_bits({16'h0, 12'hC5B, 4'd1}, 16, "wrong key C5B");
    closing_edges(3, "wrong key C5B");
    send_bits({16'h0, 12'h35A, 4'd1}, 16, "wrong key 35A");
    closing_edges(3, "wrong key 35A");
    send_bits({16'h0, ~KEY, 4'd2}, 16, "inverted key");
    closing_edges(3, "inverted key");
    send_bits({17'h0, KEY, 3'd2}, 15, "15 edges");
    closing_edges(3, "15 edges");
    send_bits({15'h0, KEY, 4'd2, 1'b0}, 17, "17 edges, key first");
    closing_edges(3, "17 edges, key first");
    send_bits({15'h0, 1'b1, KEY, 4'd2}, 17, "17 edges, key last");
    closing_edges(3, "17 edges, key last");
    for (int code = 5; code < 16; code++) begin
      send_bits({16'h0, KEY, 4'(code)}, 16, $sformatf("command %0d", code));
      closing_edges(3, $sformatf("command %0d", code));
    end
    send_bits({24'h0, KEY[11:4]}, 8, "first half");
    send_bits({24'h0, KEY[3:0], 4'd1}, 8, "second half, no closing edge between");
    closing_edges(3, "split frame");
    expect_state(1'b1, 2'd2, "node C kept");

    // RESET IN MID-FRAME
    #HALF_PERIOD csb = 1'b0;
    shift_bits({24'h0, KEY[11:4]}, 8, "reset frame, first half");
    pulse_reset("reset in mid-frame");
    shift_bits({24'h0, KEY[3:0], 4'd4}, 8, "reset frame, second half");
    #HALF_PERIOD csb = 1'b1;
    closing_edges(3, "reset frame");
    expect_state(1'b0, 2'd0, "reset frame dropped");
    command(4'd2, "command 2 after reset");
    expect_state(1'b1, 2'd1, "command 2 after reset");

    // NEW FRAME DURING THE SEQUENCE
    send_bits({16'h0, KEY, 4'd4}, 16, "interrupted after one edge");
    closing_edges(1, "interrupted after one edge");
    command(4'd7, "invalid frame as interruption");
    expect_state(1'b0, 2'd1, "dropped after one edge");
    command(4'd1, "recover");
    send_bits({16'h0, KEY, 4'd3}, 16, "interrupted after two edges");
    closing_edges(2, "interrupted after two edges");
    send_bits({16'h0, KEY, 4'd4}, 16, "interrupting frame");
    expect_state(1'b0, 2'd2, "dropped after two edges");
    closing_edges(3, "interrupting frame");
    expect_state(1'b1, 2'd3, "interrupting frame applies");
    send_bits({16'h0, KEY, 4'd2}, 16, "interrupted before any edge");
    command(4'd1, "frame that replaces it");
    expect_state(1'b1, 2'd0, "replacing frame applies");
    closing_edges(4, "extra closing edges");
    expect_state(1'b1, 2'd0, "extra closing edges");

    // RANDOM SEQUENCES
    seed = 20240611;
    void'($urandom(seed));
    for (int n = 0; n < 400; n++) begin
      logic [3:0] code;
      logic [11:0] key;
      logic [31:0] frame;
      int edges;
      code  = 4'($urandom_range(0, 7));
      key   = $urandom_range(0, 3) == 0 ? 12'($urandom) : KEY;
      edges = $urandom_range(0, 5) == 0 ? $urandom_range(14, 18) : 16;
      if ($urandom_range(0, 30) == 0) pulse_reset("random reset");
      frame = {4'($urandom), 12'($urandom), key, code};
      send_bits(edges < 16 ? frame >> (16 - edges) : frame, edges, $sformatf("random frame %0d", n));
      closing_edges($urandom_range(0, 5) == 0 ? $urandom_range(0, 4) : 3, $sformatf("random frame %0d", n));
    end

    // FINAL RESET
    pulse_reset("final reset");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
