module phase_generator (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pd,
  output logic [9:0] ph
);

  logic       pd_n;
  logic       clk_in;
  logic       reset_n;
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

  // power-down
  // pd stops the clock at its first gate, so a running clock toggles nothing behind it, and
  // resets everything that rst_n resets. A release of pd while clk is high gives clk_in a rising
  // edge at the release itself, which only the synchroniser's first stage can take.
  assign pd_n = ~pd;

  // Both gates are kit cells in synthesis. Otherwise synthesis folds the clock gate into the
  // latches' enables, which then take the bare clock a tree ahead of the synchroniser, and splits
  // reset_n into every phase gate, which slows the ring bits on their way to the ports.
`ifdef SYNTHESIS
  logic clk_in_n;

  (* keep *) sg13g2_nand2_2 pd_gate (.A(clk), .B(pd_n), .Y(clk_in_n));
  (* keep *) sg13g2_inv_2 pd_gate_inverter (.A(clk_in_n), .Y(clk_in));
  (* keep *) sg13g2_nor2b_1 reset_gate (.A(pd), .B_N(rst_n), .Y(reset_n));
`else
  assign clk_in = clk & pd_n;
  assign reset_n = rst_n & pd_n;
`endif

  // enable synchroniser
  always_ff @(posedge clk_in or negedge reset_n)
    if (!reset_n) {enable_sync, enable_meta} <= 2'b00;
    else          {enable_sync, enable_meta} <= {enable_meta, 1'b1};

  // clock gate
  // Reset holds this latch and the start latch below open, and they clear from the cleared stage
  // ahead of them. A reset term in their data would put an and2 in the enable's path to the start
  // latch, which then misses its window at the slow corner.
  always_latch
    if (!clk_in || !reset_n) enable = enable_sync;

  // The rings take their clock from the kit's integrated clock gate, whose latch settles within the
  // low half at 1.5 GHz where a separate latch and AND do not. Its latch has no reset, so rst_n
  // must be held low across a falling clock edge, and enable above keeps the reset for the windows.
  // pd needs no such care, because it holds clk_in low and the latch open.
`ifdef SYNTHESIS
  OPENROAD_CLKGATE ring_clock_gate (.CK(clk_in), .E(enable_sync), .GCK(gated_clk));
`else
  logic gate_open;

  always_latch
    if (!clk_in) gate_open = enable_sync;

  assign gated_clk = clk_in & gate_open;
`endif

  // The low window stays shut until the first gated rising edge, so ring a has moved
  // before any even phase can rise and ph[1] comes first.
  always_latch
    if (clk_in || !reset_n) started = enable;

  // ring a, rising edge
  always_ff @(posedge gated_clk or negedge reset_n)
    if (!reset_n) ring_a <= 5'b00001;
    else          ring_a <= {ring_a[3:0], ring_a[4]};

  // ring b, falling edge
  always_ff @(negedge gated_clk or negedge reset_n)
    if (!reset_n) ring_b <= 5'b00001;
    else          ring_b <= {ring_b[3:0], ring_b[4]};

  // Each window takes the clock through two kit inverters of its own, so the windows lag the ring
  // clocks and a ring bit settles before its window opens at the slow corner. Inverters are used
  // because the flow removes plain buffers, and one chain for each window keeps every chain net on a
  // single load, where the clock tree builder inserts no buffers.
`ifdef SYNTHESIS
  logic window_hi_clk_n;
  logic window_lo_clk_n;

  (* keep *) sg13g2_inv_1 window_hi_delay_first (.A(clk_in), .Y(window_hi_clk_n));
  (* keep *) sg13g2_inv_1 window_hi_delay_second (.A(window_hi_clk_n), .Y(window_hi_clk));
  (* keep *) sg13g2_inv_1 window_lo_delay_first (.A(clk_in), .Y(window_lo_clk_n));
  (* keep *) sg13g2_inv_1 window_lo_delay_second (.A(window_lo_clk_n), .Y(window_lo_clk));
`else
  assign window_hi_clk = clk_in;
  assign window_lo_clk = clk_in;
`endif

  // non-overlapping windows
  // reset_n closes both windows itself and must beat the clock there. pd asserted in a high half
  // drops clk_in, which would otherwise open the low window until the start latch clears.
  assign window_hi = window_hi_clk & enable & reset_n;
  assign window_lo = ~window_lo_clk & started & reset_n;

  // phase gates
  for (genvar k = 0; k < 5; k++) begin : gates
    assign ph[2 * k]     = window_lo & ring_a[k];
    assign ph[2 * k + 1] = window_hi & ring_b[k];
  end

endmodule
