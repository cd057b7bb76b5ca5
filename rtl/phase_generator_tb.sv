`timescale 1ps/100fs

module phase_generator_lane #(
  parameter int HIGH = 500,
  parameter int LOW = 500,
  parameter int OFFSET = 0,
  parameter bit POWER_DOWN = 0,
  parameter int MESSAGES = 4
);

  localparam int PERIOD = HIGH + LOW;
  localparam int SETTLE_CYCLES = 20;
  localparam int RUN_CYCLES = 30;

  typedef enum int {UNKNOWN, OVERLAP, RESET, WINDOW, ORDER, WIDTH, GAP, SETTLE, GATED, CHECKS} check_t;

  logic       clk;
  logic       rst_n;
  logic       pd;
  logic [9:0] ph;

  int    failures [CHECKS];
  int    samples = 0;
  int    slots = 0;
  int    releases = 0;
  int    messages = 0;
  real   reset_settle = 0.0;
  real   pd_settle = 0.0;
  logic  finished = 1'b0;

  logic  active;
  logic  by_pd = 1'b0;
  logic  released_by_pd = 1'b0;
  logic  driven = 1'b0;
  logic  running = 1'b0;
  logic  seen_first = 1'b0;
  int    current = -1;
  int    last_phase = 0;
  real   released_at = 0.0;
  real   rose_at = 0.0;

  phase_generator dut (.clk(clk), .rst_n(rst_n), .pd(pd), .ph(ph));

  // clock, low first, rising edges at LOW + k PERIOD
  initial begin
    clk = 1'b0;
    forever begin
      #LOW  clk = 1'b1;
      #HIGH clk = 1'b0;
    end
  end

  assign active = rst_n === 1'b1 && pd === 1'b0;

  function automatic int half(input int phase);
    return (phase % 2) ? HIGH : LOW;
  endfunction

  task automatic fail(input check_t check, input string text);
    string pin;
    failures[check]++;
    if (POWER_DOWN) pin = "pd";
    else            pin = "rst_n";
    if (messages < MESSAGES)
      $display("phase_generator_tb: clock %0d ps, %s lane, release +%0d ps, %0.1f ps: %s (ph %b, clk %b, rst_n %b, pd %b)",
               PERIOD, pin, OFFSET, $realtime, text, ph, clk, rst_n, pd);
    messages++;
  endtask

  // end of a run between a release and the next reset or power-down
  task automatic close_run;
    if (!running) return;
    if (!seen_first)
      fail(SETTLE, $sformatf("no phase within %0d cycles of the release", SETTLE_CYCLES));
    else if (ph[current] === 1'b1 && $realtime - rose_at > half(current))
      fail(WIDTH, $sformatf("ph%0d high for %0.1f ps and still high", current, $realtime - rose_at));
    running = 1'b0;
  endtask

  task automatic sample;
    int high_count;
    int rising;
    real cycles;
    samples++;

    if ((rst_n !== 1'bx && pd !== 1'bx) || rst_n === 1'b0 || pd === 1'b1) driven = 1'b1;
    if (driven && $isunknown(ph)) fail(UNKNOWN, "unknown phase output");
    if (pd === 1'b1 && (dut.clk_in !== 1'b0 || dut.gated_clk !== 1'b0))
      fail(GATED, "clock behind the gate not held low in power-down");

    high_count = 0;
    rising = -1;
    for (int k = 0; k < 10; k++)
      if (ph[k] === 1'b1) begin
        high_count++;
        if (clk !== ((k % 2) ? 1'b1 : 1'b0)) fail(WINDOW, $sformatf("ph%0d high in the wrong half of the clock", k));
        if (!running || !seen_first || k != current) rising = k;
      end
    if (high_count > 1) fail(OVERLAP, "two phases high at once");
    if (!active && high_count > 0) fail(RESET, "phase high during reset or power-down");

    if (!running) return;

    // a settled slot
    if (seen_first && current >= 0 && ph[current] !== 1'b1) begin
      if ($realtime - rose_at != half(current))
        fail(WIDTH, $sformatf("ph%0d high for %0.1f ps", current, $realtime - rose_at));
      current = -1;
    end

    // the next slot
    if (high_count == 1 && rising >= 0) begin
      if (!seen_first) begin
        if (rising != 1) fail(ORDER, $sformatf("ph%0d rose first", rising));
        if ($realtime - released_at > SETTLE_CYCLES * PERIOD)
          fail(SETTLE, $sformatf("ph%0d rose %0.1f ps after the release", rising, $realtime - released_at));
        cycles = ($realtime - 0.5 - released_at) / PERIOD;
        if (released_by_pd && cycles > pd_settle) pd_settle = cycles;
        if (!released_by_pd && cycles > reset_settle) reset_settle = cycles;
        seen_first = 1'b1;
      end
      else if (rising != (last_phase + 1) % 10)
        fail(ORDER, $sformatf("ph%0d followed ph%0d", rising, last_phase));
      current = rising;
      last_phase = rising;
      rose_at = $realtime;
      slots++;
    end
    else if (seen_first && high_count == 0)
      fail(GAP, "no phase high while running");
  endtask

  // Every stimulus edge falls on a whole picosecond, and each sample is taken half a picosecond
  // after its event, so that it sees the settled values of the time step and never the order in
  // which the zero-delay assignments inside it were evaluated.
  always @(ph or clk or rst_n or pd) begin
    #0.5;
    sample();
  end

  always @(posedge active) begin
    running = 1'b1;
    seen_first = 1'b0;
    current = -1;
    last_phase = 0;
    released_at = $realtime;
    released_by_pd = by_pd;
    releases++;
  end

  always @(negedge active) close_run();

  // OFFSET places the first assertion and release after a rising edge, and later edges fall at odd
  // points of the period.
  initial begin
    for (int check = 0; check < CHECKS; check++) failures[check] = 0;

    if (!POWER_DOWN) begin
      // power-up, reset, release, reset again, release
      pd = 1'b0;
      rst_n = 1'bx;
      #(2 * PERIOD + LOW + OFFSET) rst_n = 1'b0;
      #(6 * PERIOD) rst_n = 1'b1;
      #(RUN_CYCLES * PERIOD + PERIOD * 37 / 100) rst_n = 1'b0;
      #(3 * PERIOD + PERIOD * 29 / 100) rst_n = 1'b1;
    end
    else begin
      // power-up in power-down, with rst_n still unknown
      pd = 1'b1;
      rst_n = 1'bx;
      by_pd = 1'b1;
      #(PERIOD + LOW / 2) rst_n = 1'b1;
      #(PERIOD + LOW - LOW / 2 + OFFSET) pd = 1'b0;

      // power-down with the clock running
      #(RUN_CYCLES * PERIOD + PERIOD * 37 / 100) pd = 1'b1;
      #(3 * PERIOD + PERIOD * 29 / 100) pd = 1'b0;

      // both asserted together, pd released first
      #(RUN_CYCLES * PERIOD + PERIOD * 53 / 100) begin
        pd = 1'b1;
        rst_n = 1'b0;
      end
      #(3 * PERIOD + PERIOD * 17 / 100) pd = 1'b0;
      by_pd = 1'b0;
      #(2 * PERIOD + PERIOD * 44 / 100) rst_n = 1'b1;

      // rst_n asserted first, released first
      #(RUN_CYCLES * PERIOD + PERIOD * 71 / 100) rst_n = 1'b0;
      #(PERIOD + PERIOD * 23 / 100) pd = 1'b1;
      #(2 * PERIOD + PERIOD * 86 / 100) rst_n = 1'b1;
      by_pd = 1'b1;
      #(PERIOD + PERIOD * 41 / 100) pd = 1'b0;

      // both asserted and released together
      #(RUN_CYCLES * PERIOD + PERIOD * 13 / 100) begin
        pd = 1'b1;
        rst_n = 1'b0;
      end
      #(3 * PERIOD + PERIOD * 61 / 100) begin
        pd = 1'b0;
        rst_n = 1'b1;
      end

      // a pulse shorter than half a period
      #(RUN_CYCLES * PERIOD + PERIOD * 47 / 100) pd = 1'b1;
      #(PERIOD * 29 / 100) pd = 1'b0;
    end

    #(RUN_CYCLES * PERIOD) close_run();
    finished = 1'b1;
  end

endmodule

module phase_generator_tb;

  localparam int OFFSETS = 12;
  localparam int LANES = 4 * OFFSETS;
  localparam int CHECKS = 9;

  int  failures [CHECKS];
  int  samples = 0;
  int  slots = 0;
  int  releases = 0;
  real reset_settle = 0.0;
  real pd_settle = 0.0;
  int  done = 0;
  int  total;

  // reset and power-down lanes at 1.0 and 1.5 GHz, ten release points a period plus one just after
  // each edge
  // The 1.5 GHz clock is 333 ps high and 334 ps low, to stay on whole picoseconds.
  for (genvar mode = 0; mode < 2; mode++) begin : modes
    for (genvar speed = 0; speed < 2; speed++) begin : clocks
      localparam int HIGH = speed ? 333 : 500;
      localparam int LOW = speed ? 334 : 500;
      for (genvar point = 0; point < OFFSETS; point++) begin : points
        localparam int OFFSET = point < 10 ? point * (HIGH + LOW) / 10 : point == 10 ? 1 : HIGH + 1;

        phase_generator_lane #(.HIGH(HIGH), .LOW(LOW), .OFFSET(OFFSET), .POWER_DOWN(mode)) lane ();

        always @(posedge lane.finished) begin
          for (int check = 0; check < CHECKS; check++) failures[check] += lane.failures[check];
          samples += lane.samples;
          slots += lane.slots;
          releases += lane.releases;
          if (lane.reset_settle > reset_settle) reset_settle = lane.reset_settle;
          if (lane.pd_settle > pd_settle) pd_settle = lane.pd_settle;
          done++;
        end
      end
    end
  end

  initial begin
    for (int check = 0; check < CHECKS; check++) failures[check] = 0;
    wait (done == LANES);
    total = 0;
    for (int check = 0; check < CHECKS; check++) total += failures[check];
    $display({"phase_generator_tb: %0d lanes, %0d releases, %0d slots, %0d samples, %0d failures ",
              "(unknown %0d, overlap %0d, reset %0d, window %0d, order %0d, width %0d, gap %0d, settle %0d, gated %0d); ",
              "first phase at most %0.2f cycles after rst_n and %0.2f after pd"},
             done, releases, slots, samples, total, failures[0], failures[1], failures[2], failures[3],
             failures[4], failures[5], failures[6], failures[7], failures[8], reset_settle, pd_settle);
    $finish;
  end

endmodule
