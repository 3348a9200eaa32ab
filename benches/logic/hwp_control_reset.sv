`timescale 1ns / 1ps

// RST_N low with the clock running and EN, MODE and BS first unknown and then toggling; after the release the
// inputs are known, and every output bit that is X or Z at any sample from the end of the reset through one fast
// conversion and its DONE counts once.
module hwp_control_reset;

  localparam realtime HALF = 83.333ns;
  localparam int UNKNOWN_HALVES = 40;  // inputs unknown
  localparam int TOGGLING_HALVES = 40;  // then toggling, still in reset
  localparam int RUN_HALVES = 2 * 12 * (10 + 3 + 500 + 3);  // wait, RST, one fast conversion and its DONE
  localparam int OUTPUTS = 31;

  logic clk = 1'b0;
  logic rst_n;  // unknown, then low
  logic en, mode, bs;
  logic drv, chop, phi1, phi2, latch, rst, bs_registered, done;
  logic [23:0] data;
  logic [OUTPUTS-1:0] outputs, unknown;
  int seed = 7;
  int dones = 0;

  hwp_control control (
      .clk(clk),
      .rst_n(rst_n),
      .en(en),
      .mode(mode),
      .bs(bs),
      .drv(drv),
      .chop(chop),
      .phi1(phi1),
      .phi2(phi2),
      .latch(latch),
      .rst(rst),
      .bs_registered(bs_registered),
      .data(data),
      .done(done)
  );

  assign outputs = {drv, chop, phi1, phi2, latch, rst, bs_registered, data, done};

  // a set bit for each output bit that is X or Z
  function automatic logic [OUTPUTS-1:0] unknown_bits(logic [OUTPUTS-1:0] value);
    for (int bit_index = 0; bit_index < OUTPUTS; bit_index++) unknown_bits[bit_index] = $isunknown(value[bit_index]);
  endfunction

  always @(posedge done) dones++;

  initial begin
    unknown = '0;
    #(HALF / 2) rst_n = 1'b0;
    repeat (UNKNOWN_HALVES) #HALF clk = ~clk;
    repeat (TOGGLING_HALVES) begin
      #(HALF / 2) {en, mode, bs} = $random(seed);
      #(HALF / 2) clk = ~clk;
    end
    // the reset state, then the release between edges
    unknown |= unknown_bits(outputs);
    $display("unknown_in_reset = %0d", $countones(unknown_bits(outputs)));
    #(HALF / 4) {en, mode, bs} = 3'b110;
    #(HALF / 4) rst_n = 1'b1;
    #(HALF / 4) unknown |= unknown_bits(outputs);
    $display("unknown_at_release = %0d", $countones(unknown_bits(outputs)));
    repeat (RUN_HALVES) begin
      #(HALF / 4) clk = ~clk;
      #(HALF / 2) bs = $random(seed);
      unknown |= unknown_bits(outputs);
      #(HALF / 4);
    end
    $display("done_pulses = %0d", dones);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
