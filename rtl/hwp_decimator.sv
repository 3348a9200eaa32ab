`timescale 1ns / 1ps

module hwp_decimator #(
    parameter int unsigned WIDTH = 24,
    parameter int unsigned COUNT_WIDTH = 13
) (
    input  logic             clock,
    input  logic             rst_n,
    input  logic             reference,
    input  logic             accumulate,
    input  logic             last,
    output logic [WIDTH-1:0] data,
    output logic             ready
);

  // sinc2 on the windows' references: stage1 counts the 60 degree windows and stage2 sums stage1, so
  // data = sum over k of (N - k + 1) R(k)
  logic [COUNT_WIDTH-1:0] stage1;
  logic [WIDTH-1:0]       stage2;
  logic [COUNT_WIDTH-1:0] stage1_next;
  logic [WIDTH-1:0]       stage2_next;

  assign stage1_next = stage1 + {{(COUNT_WIDTH - 1) {1'b0}}, reference};
  assign stage2_next = stage2 + {{(WIDTH - COUNT_WIDTH) {1'b0}}, stage1_next};

  // The last window's reference goes straight into data, and both stages clear outside a conversion.
  always_ff @(posedge clock or negedge rst_n) begin
    if (!rst_n) begin
      stage1 <= '0;
      stage2 <= '0;
      data <= '0;
      ready <= 1'b0;
    end else begin
      stage1 <= accumulate ? stage1_next : '0;
      stage2 <= accumulate ? stage2_next : '0;
      if (last) data <= stage2_next;
      ready <= last;
    end
  end

endmodule
