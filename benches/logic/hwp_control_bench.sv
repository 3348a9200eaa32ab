`timescale 1ns / 1ps

// Plays one word of the stimulus file a drive cycle (binary digits en, mode, bs; bs may be x) and writes each
// output's level at the release and each change after it as "half name value", half counting half CLK periods
// from RST_N's release.
module hwp_control_bench;

  localparam realtime HALF = 83.333ns;
  localparam int STEPS = 12;
  localparam int MAX_CYCLES = 100000;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic en = 1'b0;
  logic mode = 1'b0;
  logic bs = 1'bx;
  logic drv, chop, phi1, phi2, latch, rst, bs_registered, done;
  logic [23:0] data;

  logic [2:0] stimulus[MAX_CYCLES];  // en, mode, bs
  int cycles;
  int edges = 0;  // rising CLK edges since the release
  int events;
  bit released = 1'b0;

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

  function automatic int half();
    return 2 * edges + (clk ? 0 : 1);
  endfunction

  task automatic write_outputs();
    $fdisplay(events, "%0d drv %b", half(), drv);
    $fdisplay(events, "%0d chop %b", half(), chop);
    $fdisplay(events, "%0d rst %b", half(), rst);
    $fdisplay(events, "%0d done %b", half(), done);
    $fdisplay(events, "%0d data %h", half(), data);
  endtask

  // output changes
  always @(drv) if (released) $fdisplay(events, "%0d drv %b", half(), drv);
  always @(chop) if (released) $fdisplay(events, "%0d chop %b", half(), chop);
  always @(rst) if (released) $fdisplay(events, "%0d rst %b", half(), rst);
  always @(done) if (released) $fdisplay(events, "%0d done %b", half(), done);
  always @(data) if (released) $fdisplay(events, "%0d data %h", half(), data);

  initial begin
    string path;
    if (!$value$plusargs("cycles=%d", cycles) || cycles > MAX_CYCLES) $fatal(1, "no +cycles= up to %0d", MAX_CYCLES);
    if (!$value$plusargs("stimulus=%s", path)) $fatal(1, "no +stimulus=");
    $readmemb(path, stimulus, 0, cycles - 1);
    if (!$value$plusargs("events=%s", path)) $fatal(1, "no +events=");
    events = $fopen(path, "w");
    if (events == 0) $fatal(1, "cannot open %s", path);

    // reset with the clock running, then release between edges
    // RST_N starts high so that its fall is an edge. Cycle 0 holds only step 11, so its EN and MODE are applied
    // before the release.
    {en, mode} = stimulus[0][2:1];
    #(HALF / 2) rst_n = 1'b0;
    repeat (4) begin
      #HALF clk = 1'b1;
      #HALF clk = 1'b0;
    end
    #(HALF / 2) rst_n = 1'b1;
    #(HALF / 2);
    write_outputs();
    released = 1'b1;

    // The inputs change at the falling edge: BS in step 1, after LATCH rises, and EN and MODE in step 5.
    while ((edges + 11) / STEPS < cycles) begin
      clk = 1'b1;
      edges++;
      #HALF clk = 1'b0;
      if ((edges + 10) % STEPS == 1) bs = stimulus[(edges + 10) / STEPS][0];
      if ((edges + 10) % STEPS == 5) {en, mode} = stimulus[(edges + 10) / STEPS][2:1];
      #HALF;
    end
    $fclose(events);
    $finish;
  end

endmodule
