// One of each sequential cell kind of the written libraries, every pin on a port of the top.

`ifndef SCAN_FLOP
`define SCAN_FLOP SDFHx1_ASAP7_75t_R
`endif

module otis_power (
  input  clk_rise,
  input  d_rise,
  output qn_rise,

  input  clk_fall,
  input  d_fall,
  output qn_fall,

  input  clk_latch,
  input  d_latch,
  output q_latch,

  input  clk_asr,
  input  d_asr,
  input  resetn_asr,
  input  setn_asr,
  output qn_asr,

  input  clk_gate,
  input  ena_gate,
  input  d_gate,
  output qn_gate,

  input  clk_scan,
  input  d_scan,
  input  se_scan,
  input  si_scan,
  output qn_scan
);

  reg q_rise, q_fall, q_latch_hold, q_gate;
  wire q_asr;

  // A construct whose cell the library lacks (OTIS_WITHOUT_CELL defined) passes its data input
  // straight to its output, so the top keeps every port

  // RISING FLIP-FLOP
`ifndef OTIS_WITHOUT_DFFHQNx2
  always @(posedge clk_rise) q_rise <= d_rise;
  assign qn_rise = ~q_rise;
`else
  assign qn_rise = d_rise;
`endif

  // FALLING FLIP-FLOP
`ifndef OTIS_WITHOUT_DFFLQNx1
  always @(negedge clk_fall) q_fall <= d_fall;
  assign qn_fall = ~q_fall;
`else
  assign qn_fall = d_fall;
`endif

  // LATCH, TRANSPARENT WHILE CLK IS HIGH
`ifndef OTIS_WITHOUT_DHLx1
  always @* if (clk_latch) q_latch_hold = d_latch;
  assign q_latch = q_latch_hold;
`else
  assign q_latch = d_latch;
`endif

  // ASYNCHRONOUS SET AND RESET
  // Yosys's own cell, because a process with two asynchronous loads leaves priority logic on
  // SETN that only abc could map
`ifndef OTIS_WITHOUT_DFFASRHQNx1
  \$_DFFSR_PNN_ asr (.C(clk_asr), .S(setn_asr), .R(resetn_asr), .D(d_asr), .Q(q_asr));
  assign qn_asr = ~q_asr;
`else
  assign qn_asr = d_asr;
`endif

  // GATED CLOCK
`ifndef OTIS_WITHOUT_ICGx1
  always @(posedge clk_gate) if (ena_gate) q_gate <= d_gate;
  assign qn_gate = ~q_gate;
`else
  assign qn_gate = d_gate;
`endif

  // SCAN FLIP-FLOP, BY NAME
`ifndef OTIS_WITHOUT_SDFHx1
  `SCAN_FLOP scan (.CLK(clk_scan), .D(d_scan), .SE(se_scan), .SI(si_scan), .QN(qn_scan));
`else
  assign qn_scan = d_scan;
`endif

endmodule
