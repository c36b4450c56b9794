module rampf_sequencer (
  input  logic clk,
  input  logic rst_n,
  output logic phi1,
  output logic phi2,
  output logic chop1,
  output logic chop2,
  output logic init
);

  logic run;
  logic rise_parity;
  logic fall_parity;
  logic crossed;
  logic clock_high;

  // reset release
  // The generator's arm latch (open while clk is high) and run latch (open while
  // clk is low) form one falling-edge register, so run rises at the first falling
  // edge after rst_n. A single stage, as in the generator.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) run <= 1'b0;
    else        run <= 1'b1;

  // clock level from registers
  // The two parities differ from each rising edge to the next falling edge, so the
  // phases come from registers and never from the clock net itself.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rise_parity <= 1'b0;
    else        rise_parity <= ~rise_parity;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) fall_parity <= 1'b0;
    else        fall_parity <= rise_parity;

  assign clock_high = rise_parity ^ fall_parity;

  // chopper divider, toggled between phi2 and phi1
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)   crossed <= 1'b0;
    else if (run) crossed <= ~crossed;

  // outputs
  assign phi1  = ~run | clock_high;
  assign phi2  = run & ~clock_high;
  assign chop1 = ~crossed;
  assign chop2 = crossed;
  assign init  = ~run;

endmodule
