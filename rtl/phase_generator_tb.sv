`timescale 1ps/100fs

module phase_generator_lane #(
  parameter int HIGH = 500,
  parameter int LOW = 500,
  parameter int OFFSET = 0,
  parameter int MESSAGES = 4
);

  localparam int PERIOD = HIGH + LOW;
  localparam int SETTLE_CYCLES = 20;
  localparam int RUN_CYCLES = 30;

  typedef enum int {UNKNOWN, OVERLAP, RESET, WINDOW, ORDER, WIDTH, GAP, SETTLE, CHECKS} check_t;

  logic       clk;
  logic       rst_n;
  logic [9:0] ph;

  int    failures [CHECKS];
  int    samples;
  int    slots;
  int    releases;
  int    messages;
  logic  finished;

  logic  driven;
  logic  running;
  logic  seen_first;
  int    current;
  int    last_phase;
  real   released_at;
  real   rose_at;

  phase_generator dut (.clk(clk), .rst_n(rst_n), .ph(ph));

  // clock, low first, rising edges at LOW + k PERIOD
  initial begin
    clk = 1'b0;
    forever begin
      #LOW  clk = 1'b1;
      #HIGH clk = 1'b0;
    end
  end

  function automatic int half(input int phase);
    return (phase % 2) ? HIGH : LOW;
  endfunction

  task automatic fail(input check_t check, input string text);
    failures[check]++;
    if (messages < MESSAGES)
      $display("phase_generator_tb: clock %0d ps, release +%0d ps, %0.1f ps: %s (ph %b, clk %b, rst_n %b)",
               PERIOD, OFFSET, $realtime, text, ph, clk, rst_n);
    messages++;
  endtask

  // end of a run between a release and the next reset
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
    samples++;

    if (rst_n !== 1'bx) driven = 1'b1;
    if (driven && $isunknown(ph)) fail(UNKNOWN, "unknown phase output");

    high_count = 0;
    rising = -1;
    for (int k = 0; k < 10; k++)
      if (ph[k] === 1'b1) begin
        high_count++;
        if (clk !== ((k % 2) ? 1'b1 : 1'b0)) fail(WINDOW, $sformatf("ph%0d high in the wrong half of the clock", k));
        if (!running || !seen_first || k != current) rising = k;
      end
    if (high_count > 1) fail(OVERLAP, "two phases high at once");
    if (rst_n !== 1'b1 && high_count > 0) fail(RESET, "phase high during reset");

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
  always @(ph or clk or rst_n) begin
    #0.5;
    sample();
  end

  always @(posedge rst_n) begin
    running = 1'b1;
    seen_first = 1'b0;
    current = -1;
    last_phase = 0;
    released_at = $realtime;
    releases++;
  end

  always @(negedge rst_n) close_run();

  // power-up, reset, release, reset again at an odd point of the period, release
  // OFFSET places the first assertion and release after a rising edge
  initial begin
    for (int check = 0; check < CHECKS; check++) failures[check] = 0;
    samples = 0;
    slots = 0;
    releases = 0;
    messages = 0;
    finished = 1'b0;
    driven = 1'b0;
    running = 1'b0;
    seen_first = 1'b0;
    current = -1;
    last_phase = 0;

    rst_n = 1'bx;
    #(2 * PERIOD + LOW + OFFSET) rst_n = 1'b0;
    #(6 * PERIOD) rst_n = 1'b1;
    #(RUN_CYCLES * PERIOD + PERIOD * 37 / 100) rst_n = 1'b0;
    #(3 * PERIOD + PERIOD * 29 / 100) rst_n = 1'b1;
    #(RUN_CYCLES * PERIOD) close_run();
    finished = 1'b1;
  end

endmodule

module phase_generator_tb;

  localparam int OFFSETS = 12;
  localparam int LANES = 2 * OFFSETS;
  localparam int CHECKS = 8;

  int failures [CHECKS];
  int samples;
  int slots;
  int releases;
  int done;
  int total;

  // 1.0 and 1.5 GHz, ten release points a period plus one just after each edge
  // The 1.5 GHz clock is 333 ps high and 334 ps low, to stay on whole picoseconds.
  for (genvar speed = 0; speed < 2; speed++) begin : clocks
    localparam int HIGH = speed ? 333 : 500;
    localparam int LOW = speed ? 334 : 500;
    for (genvar point = 0; point < OFFSETS; point++) begin : points
      localparam int OFFSET = point < 10 ? point * (HIGH + LOW) / 10 : point == 10 ? 1 : HIGH + 1;

      phase_generator_lane #(.HIGH(HIGH), .LOW(LOW), .OFFSET(OFFSET)) lane ();

      always @(posedge lane.finished) begin
        for (int check = 0; check < CHECKS; check++) failures[check] += lane.failures[check];
        samples += lane.samples;
        slots += lane.slots;
        releases += lane.releases;
        done++;
      end
    end
  end

  initial begin
    for (int check = 0; check < CHECKS; check++) failures[check] = 0;
    samples = 0;
    slots = 0;
    releases = 0;
    done = 0;
    wait (done == LANES);
    total = 0;
    for (int check = 0; check < CHECKS; check++) total += failures[check];
    $display({"phase_generator_tb: %0d lanes, %0d releases, %0d slots, %0d samples, %0d failures ",
              "(unknown %0d, overlap %0d, reset %0d, window %0d, order %0d, width %0d, gap %0d, settle %0d)"},
             done, releases, slots, samples, total, failures[0], failures[1], failures[2], failures[3],
             failures[4], failures[5], failures[6], failures[7]);
    $finish;
  end

endmodule
