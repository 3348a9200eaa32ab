`timescale 1ns / 1ps

module hwp_control #(
    parameter int unsigned WAIT_CYCLES = 10
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    input  logic mode,
    input  logic bs,
    output logic drv,
    output logic chop,
    output logic phi1,
    output logic phi2,
    output logic latch,
    output logic rst,
    output logic bs_registered,
    output logic [23:0] data,
    output logic done
);

  localparam int unsigned STEPS = 12;
  localparam int unsigned RESET_CYCLES = 3;
  localparam int unsigned PARKED_CYCLES = 6;  // drive cycles before the first window after a parked drive
  localparam int unsigned PRECISE_CYCLES = 5000;
  localparam int unsigned FAST_CYCLES = 500;

  typedef enum logic [1:0] {
    WAIT    = 2'd0,
    IDLE    = 2'd1,
    RESET   = 2'd2,
    CONVERT = 2'd3
  } state_t;

  // fast domain: 6 MHz
  logic [3:0] step;
  logic       phi1_early;
  logic       phi1_late;
  logic       rst_early;
  logic       rst_late;
  logic [3:0] step_next;
  logic       cycle_clock;
  logic       choice;

  // slow domain: one edge a drive cycle, at the start of step 11
  state_t      state;
  state_t      state_next;
  logic [12:0] count;
  logic [12:0] count_next;
  logic        fast_mode;
  logic        en_meta;
  logic        en_sync;
  logic [2:0]  driven;
  logic        warming;
  logic        running;
  logic        ready;

  // step counter
  assign step_next = (step == STEPS - 1) ? 4'd0 : step + 4'd1;

  // drive start-up
  // The drive also runs in the wait's last three cycles while EN is high, so that with RST's three cycles the
  // bridge has run six before the first window after power-up, with RST's fall where it was.
  assign warming = (state == WAIT) && (count >= WAIT_CYCLES - (PARKED_CYCLES - RESET_CYCLES)) && en_sync;
  assign running = (state == RESET) || (state == CONVERT) || warming;

  // conversion sequence
  // Only slow-domain registers feed this, so both domains read the same value at the step 11 edge.
  // RESET lasts three cycles at least and ends once the drive has run six in a row: six cycles after EN rises from
  // IDLE, three between conversions and after the wait.
  always_comb begin
    state_next = state;
    count_next = count + 13'd1;
    case (state)
      WAIT: if (count == WAIT_CYCLES - 1) begin
        if (en_sync) state_next = RESET;
        else state_next = IDLE;
        count_next = '0;
      end
      IDLE: begin
        count_next = '0;
        if (en_sync) state_next = RESET;
      end
      RESET: if (!en_sync) begin
        state_next = IDLE;
        count_next = '0;
      end else if ((count >= RESET_CYCLES - 1) && (driven == PARKED_CYCLES - 1)) begin
        state_next = CONVERT;
        count_next = '0;
      end
      CONVERT: if (!en_sync) begin
        state_next = IDLE;
        count_next = '0;
      end else if (count == (fast_mode ? FAST_CYCLES : PRECISE_CYCLES) - 1) begin
        state_next = RESET;
        count_next = '0;
      end
      default: begin
        state_next = WAIT;
        count_next = '0;
      end
    endcase
  end

  // fast registers
  // The switch phases also run during the power-up wait, with RST held and the drive parked until its last three
  // cycles, so the second integrator's switched-capacitor CMFB settles and the integrating capacitors charge from
  // the weak VCM_IN.
  wire switching = running || (state == WAIT);
  // The reference is fixed at 60 degrees through the wait, RST and the first window, so the reset state does not
  // depend on the comparator, which sees empty integrators then.
  wire fixed_reference = (state != CONVERT) || (count == '0);
  wire choice_next = (step_next == 4'd2) ? (fixed_reference | bs) : choice;
  wire [3:0] chop_start = choice_next ? 4'd2 : 4'd4;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step <= 4'd10;
      cycle_clock <= 1'b0;
      choice <= 1'b1;
      drv <= 1'b0;
      chop <= 1'b0;
      phi1_early <= 1'b0;
      phi2 <= 1'b0;
      latch <= 1'b0;
      rst_early <= 1'b1;
      done <= 1'b0;
    end else begin
      step <= step_next;
      cycle_clock <= (step_next >= 4'd11) || (step_next <= 4'd4);
      choice <= choice_next;
      drv <= running && (step_next <= 4'd5);
      chop <= running && (step_next >= chop_start) && (step_next <= chop_start + 4'd5);
      phi1_early <= switching && (step_next >= 4'd8) && (step_next <= 4'd10);
      phi2 <= switching && (step_next == 4'd0);
      latch <= switching && (step_next >= 4'd1) && (step_next <= 4'd6);
      if (step_next == 4'd11) rst_early <= (state_next == RESET) || (state_next == WAIT);
      // DONE in step 0, one CLK period after DATA has changed
      done <= ready && (step_next == 4'd0);
    end
  end

  assign bs_registered = choice;

  // sampling instant
  // PHI1 and RST fall at the falling edge in step 11, one step after the 120 degree reference has fallen on the
  // retimed drive, so the first integrator has settled from the reference edge when int1 is sampled and released.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phi1_late <= 1'b0;
      rst_late <= 1'b1;
    end else begin
      phi1_late <= phi1_early;
      rst_late <= rst_early;
    end
  end

  assign phi1 = phi1_early | phi1_late;
  assign rst = rst_early | rst_late;

  // slow registers
  always_ff @(posedge cycle_clock or negedge rst_n) begin
    if (!rst_n) begin
      state <= WAIT;
      count <= '0;
      fast_mode <= 1'b0;
      en_meta <= 1'b0;
      en_sync <= 1'b0;
      driven <= '0;
    end else begin
      state <= state_next;
      count <= count_next;
      en_meta <= en;
      en_sync <= en_meta;
      if (state != CONVERT && state_next == CONVERT) fast_mode <= mode;
      // drive cycles run in a row, counted up to PARKED_CYCLES - 1
      if (!running) driven <= '0;
      else if (driven != PARKED_CYCLES - 1) driven <= driven + 3'd1;
    end
  end

  // decimator
  // At the edge that ends window k, choice still holds the reference R(k) that the window used from its step 2, so
  // the result is written at the edge that ends window N, when a conversion runs to its end.
  hwp_decimator decimator (
      .clock(cycle_clock),
      .rst_n(rst_n),
      .reference(choice),
      .accumulate(state == CONVERT),
      .last((state == CONVERT) && (state_next == RESET)),
      .data(data),
      .ready(ready)
  );

endmodule
