module phase_generator (
  input  logic       clk,
  input  logic       rst_n,
  output logic [9:0] ph
);

  logic       enable_meta;
  logic       enable_sync;
  logic       enable;
  logic       started;
  logic       gated_clk;
  logic [4:0] ring_a;
  logic [4:0] ring_b;
  logic       window_hi_clk;
  logic       window_lo_clk;
  logic       window_hi;
  logic       window_lo;

  // enable synchroniser
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {enable_sync, enable_meta} <= 2'b00;
    else        {enable_sync, enable_meta} <= {enable_meta, 1'b1};

  // clock gate
  always_latch
    if (!rst_n)    enable = 1'b0;
    else if (!clk) enable = enable_sync;

  // The rings take their clock from the kit's integrated clock gate, whose latch settles within the
  // low half at 1.5 GHz where a separate latch and AND do not. Its latch has no reset, so rst_n
  // must be held low across a falling clock edge; enable above keeps the reset for the windows.
`ifdef SYNTHESIS
  OPENROAD_CLKGATE ring_clock_gate (.CK(clk), .E(enable_sync), .GCK(gated_clk));
`else
  logic gate_open;

  always_latch
    if (!clk) gate_open = enable_sync;

  assign gated_clk = clk & gate_open;
`endif

  // The low window stays shut until the first gated rising edge, so ring a has moved
  // before any even phase can rise and ph[1] comes first.
  always_latch
    if (!rst_n)   started = 1'b0;
    else if (clk) started = enable;

  // ring a, rising edge
  always_ff @(posedge gated_clk or negedge rst_n)
    if (!rst_n) ring_a <= 5'b00001;
    else        ring_a <= {ring_a[3:0], ring_a[4]};

  // ring b, falling edge
  always_ff @(negedge gated_clk or negedge rst_n)
    if (!rst_n) ring_b <= 5'b00001;
    else        ring_b <= {ring_b[3:0], ring_b[4]};

  // Each window takes the clock through two kit inverters of its own, so the windows lag the ring
  // clocks and a ring bit settles before its window opens at the slow corner. Inverters are used
  // because the flow removes plain buffers, and one chain for each window keeps every chain net on a
  // single load, where the clock tree builder inserts no buffers.
`ifdef SYNTHESIS
  logic window_hi_clk_n;
  logic window_lo_clk_n;

  (* keep *) sg13g2_inv_1 window_hi_delay_first (.A(clk), .Y(window_hi_clk_n));
  (* keep *) sg13g2_inv_1 window_hi_delay_second (.A(window_hi_clk_n), .Y(window_hi_clk));
  (* keep *) sg13g2_inv_1 window_lo_delay_first (.A(clk), .Y(window_lo_clk_n));
  (* keep *) sg13g2_inv_1 window_lo_delay_second (.A(window_lo_clk_n), .Y(window_lo_clk));
`else
  assign window_hi_clk = clk;
  assign window_lo_clk = clk;
`endif

  // non-overlapping windows
  assign window_hi = window_hi_clk & enable & rst_n;
  assign window_lo = ~window_lo_clk & started & rst_n;

  // phase gates
  for (genvar k = 0; k < 5; k++) begin : gates
    assign ph[2 * k]     = window_lo & ring_a[k];
    assign ph[2 * k + 1] = window_hi & ring_b[k];
  end

endmodule
