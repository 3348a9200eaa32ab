`timescale 1ns / 1ps

// d_cosim takes one input vector and one output vector, and lists each from its highest bit.
// The analog benches do not read DATA and DONE.
module hwp_control_cosim (
    input  logic [4:0] in_bits,
    output logic [6:0] out_bits
);

  // The decks start from the DC operating point with RST held, so the power-up wait is cut to four cycles: the
  // drive's three and one before them.
  hwp_control #(.WAIT_CYCLES(4)) control (
      .clk(in_bits[4]),
      .rst_n(in_bits[3]),
      .en(in_bits[2]),
      .mode(in_bits[1]),
      .bs(in_bits[0]),
      .drv(out_bits[6]),
      .chop(out_bits[5]),
      .phi1(out_bits[4]),
      .phi2(out_bits[3]),
      .latch(out_bits[2]),
      .rst(out_bits[1]),
      .bs_registered(out_bits[0]),
      .data(),
      .done()
  );

endmodule
