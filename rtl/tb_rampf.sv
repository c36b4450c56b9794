`timescale 1ns/1ps

module tb_rampf;

  localparam real HALF_NS = 250.0;
  localparam real PERIOD_NS = 2.0 * HALF_NS;
  localparam real PI = 3.14159265358979323846;
  localparam int PRINTED = 10;
  localparam int SETTLE_PERIODS = 60;
  localparam int MINIMUM_PERIODS = 300;
  localparam real WATCHDOG_NS = 1e6;

  typedef enum int {UNKNOWN, OVERLAP, COMPLEMENT, RESET_STATE, RUN_STATE, ALTERNATION, WIDTH,
                    FIRST_PHASE, TOGGLE_POINT, TOGGLE_COUNT, INIT_CLEAR, MODEL, COVERAGE, CHECKS} check_t;

  logic clk = 1'b0;
  logic rst_n;
  logic phi1, phi2, chop1, chop2, init;
  real vin = 0.0;
  real vout;

  rampf_sequencer sequencer (.*);
  rampf_model model (.phi1, .phi2, .chop1, .init, .vin, .vout);

  always #(HALF_NS) clk = ~clk;

  // failures
  int failures = 0;
  int failed [CHECKS];

  function automatic string check_name(check_t check);
    case (check)
      UNKNOWN: return "unknown output";
      OVERLAP: return "phase overlap";
      COMPLEMENT: return "chopper complement";
      RESET_STATE: return "reset state";
      RUN_STATE: return "phase against clock";
      ALTERNATION: return "alternation";
      WIDTH: return "phase width";
      FIRST_PHASE: return "first phase after reset";
      TOGGLE_POINT: return "chopper toggle point";
      TOGGLE_COUNT: return "chopper toggles per period";
      INIT_CLEAR: return "model cleared by init";
      MODEL: return "filter response";
      COVERAGE: return "coverage";
      default: return "other";
    endcase
  endfunction

  // Persistent faults fail at every sample, so every failure is counted and only
  // the first few of each check are printed.
  task automatic fail(check_t check, string message);
    failures++;
    failed[check]++;
    if (failed[check] <= PRINTED)
      $display("FAIL %s at %0.1f ns: %s", check_name(check), $realtime, message);
    if (failed[check] == PRINTED)
      $display("FAIL %s: further failures are counted, not printed", check_name(check));
  endtask

  function automatic string levels();
    return $sformatf("phi1 %b phi2 %b chop1 %b chop2 %b init %b", phi1, phi2, chop1, chop2, init);
  endfunction

  // reset bookkeeping
  logic armed = 1'b0;
  logic awaiting_run = 1'b0;
  realtime last_assert = -1.0;

  always @(negedge rst_n) begin
    last_assert = $realtime;
    armed = 1'b1;
  end

  // The generator leaves reset at the first falling clock edge after the release,
  // with a whole phi2.
  always @(posedge rst_n) begin
    realtime released;
    released = $realtime;
    awaiting_run = 1'b1;
    @(negedge clk);
    #1;
    awaiting_run = 1'b0;
    if (rst_n === 1'b1 && last_assert < released)
      if (phi2 !== 1'b1 || phi1 !== 1'b0 || init !== 1'b0)
        fail(FIRST_PHASE, $sformatf("not phi2 after the first falling clock edge (%s)", levels()));
  end

  // Icarus gives wrong $isunknown results on some concatenations, so the reduction
  // xor of a packed copy stands in for it
  logic [4:0] outputs;
  assign outputs = {phi1, phi2, chop1, chop2, init};

  // sampled checks, 2 ns clear of every clock edge
  initial begin
    #22;
    forever begin
      if (armed) begin
        if ((^outputs) === 1'bx)
          fail(UNKNOWN, levels());
        if (phi1 === 1'b1 && phi2 === 1'b1)
          fail(OVERLAP, "phi1 and phi2 both high");
        if (chop2 !== ~chop1)
          fail(COMPLEMENT, levels());
        if (rst_n === 1'b0 || awaiting_run) begin
          if (outputs !== 5'b10101)
            fail(RESET_STATE, $sformatf("%s while reset holds", levels()));
        end else if (phi1 !== clk || phi2 !== ~clk || init !== 1'b0)
          fail(RUN_STATE, $sformatf("clk %b, %s", clk, levels()));
        if (init === 1'b1 && vout != 0.0)
          fail(INIT_CLEAR, $sformatf("vout %g V while init is high", vout));
        if (vout != vout)
          fail(MODEL, "vout is not a number");
      end
      #10;
    end
  end

  // alternation and whole phases
  int last_phase = 0;
  realtime phi1_rise = -1.0, phi2_rise = -1.0, phi2_fall = -1.0;
  int periods = 0;

  always @(posedge phi1) begin
    if (armed && last_phase == 1)
      fail(ALTERNATION, "phi1 rose twice without phi2");
    last_phase = 1;
    phi1_rise = $realtime;
  end

  always @(posedge phi2) begin
    if (armed && last_phase == 2)
      fail(ALTERNATION, "phi2 rose twice without phi1");
    last_phase = 2;
    phi2_rise = $realtime;
  end

  always @(negedge phi1)
    if (armed && rst_n === 1'b1 && last_assert < phi1_rise && phi1_rise >= 0.0)
      if ($realtime - phi1_rise != HALF_NS)
        fail(WIDTH, $sformatf("phi1 lasted %0.3f ns", $realtime - phi1_rise));

  always @(negedge phi2) begin
    phi2_fall = $realtime;
    if (armed && rst_n === 1'b1 && last_assert < phi2_rise)
      if ($realtime - phi2_rise != HALF_NS)
        fail(WIDTH, $sformatf("phi2 lasted %0.3f ns", $realtime - phi2_rise));
  end

  // chopper: one toggle a sample period, where phi2 ends and phi1 begins
  int toggles = 0;

  always @(chop1)
    if (armed && rst_n === 1'b1) begin
      realtime moved;
      moved = $realtime;
      toggles++;
      #1;
      if (phi2_fall != moved || phi1_rise != moved)
        fail(TOGGLE_POINT, $sformatf("chopper moved, phi2 last fell at %0.1f ns and phi1 last rose at %0.1f ns",
                                     phi2_fall, phi1_rise));
    end

  always @(posedge phi1)
    if (armed) begin
      realtime rose;
      rose = $realtime;
      #1;
      if (rst_n === 1'b1 && phi2_fall == rose) begin
        periods++;
        if (toggles != 1)
          fail(TOGGLE_COUNT, $sformatf("%0d toggles in the sample period ending here", toggles));
      end
      toggles = 0;
    end

  // stimulus through the model, applied 5 ns clear of the clock edges
  real amplitude = 0.0, offset = 0.0, frequency = 0.0;
  realtime tone_start = 0.0;

  initial begin
    #5;
    forever begin
      vin = offset + amplitude * $sin(2.0 * PI * frequency * ($realtime - tone_start) * 1e-9);
      #10;
    end
  end

  // vout once a sample period, in the middle of phi1
  task automatic record(int count, real tone_hz, output real mean, output real magnitude);
    real in_phase, quadrature, value;
    in_phase = 0.0;
    quadrature = 0.0;
    mean = 0.0;
    for (int n = 0; n < count; n++) begin
      @(posedge clk);
      #(HALF_NS / 2);
      value = vout;
      mean += value / count;
      in_phase += value * $cos(2.0 * PI * tone_hz * n * PERIOD_NS * 1e-9);
      quadrature += value * $sin(2.0 * PI * tone_hz * n * PERIOD_NS * 1e-9);
    end
    magnitude = 2.0 * $sqrt(in_phase * in_phase + quadrature * quadrature) / count;
  endtask

  task automatic periods_of_clock(int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic tone(real hz, real volts);
    frequency = hz;
    amplitude = volts;
    offset = 0.0;
    tone_start = $realtime;
  endtask

  function automatic real db(real ratio);
    return 20.0 * $log10(ratio);
  endfunction

  // a stuck bench fails rather than hangs
  initial begin
    #(WATCHDOG_NS);
    fail(COVERAGE, "the bench did not finish");
    $display("failures = %0d", failures);
    $finish;
  end

  real expected_dc_db, expected_relative_db, tolerance_db, offset_limit, level;
  real mean, magnitude, unused, gain20, gain100;
  int failures_before;

  initial begin
    if (!$value$plusargs("dc_gain_db=%f", expected_dc_db) ||
        !$value$plusargs("relative_db=%f", expected_relative_db) ||
        !$value$plusargs("tolerance_db=%f", tolerance_db) ||
        !$value$plusargs("offset_limit=%f", offset_limit) ||
        !$value$plusargs("level=%f", level)) begin
      $display("tb_rampf: +dc_gain_db, +relative_db, +tolerance_db, +offset_limit and +level are required");
      $fatal(1);
    end

    // power-up: rst_n unknown, then asserted, released while clk is high
    rst_n = 1'bx;
    #20 rst_n = 1'b0;
    #1280 rst_n = 1'b1;

    // chopped offsets cancel at DC
    periods_of_clock(SETTLE_PERIODS);
    record(20, 0.0, mean, unused);
    $display("model: output %0.4f mV with zero input", mean * 1e3);
    if (mean > offset_limit || mean < -offset_limit)
      fail(MODEL, $sformatf("output %0.4f mV with zero input, limit %0.4f mV", mean * 1e3, offset_limit * 1e3));

    // settled DC gain
    offset = level;
    periods_of_clock(SETTLE_PERIODS);
    record(20, 0.0, mean, unused);
    $display("model: DC gain %0.4f dB, expected %0.4f dB", db(mean / level), expected_dc_db);
    if (mean <= 0.0 || db(mean / level) > expected_dc_db + tolerance_db || db(mean / level) < expected_dc_db - tolerance_db)
      fail(MODEL, $sformatf("DC gain %0.4f dB against %0.4f dB", db(mean / level), expected_dc_db));

    // 100 kHz against 20 kHz, each over whole periods of its tone
    tone(20e3, level);
    periods_of_clock(SETTLE_PERIODS);
    record(100, 20e3, unused, magnitude);
    gain20 = magnitude / level;
    tone(100e3, level);
    periods_of_clock(SETTLE_PERIODS);
    record(40, 100e3, unused, magnitude);
    gain100 = magnitude / level;
    $display("model: 100 kHz against 20 kHz %0.4f dB, expected %0.4f dB", db(gain100 / gain20), expected_relative_db);
    if (gain20 <= 0.0 || gain100 <= 0.0 || db(gain100 / gain20) > expected_relative_db + tolerance_db ||
        db(gain100 / gain20) < expected_relative_db - tolerance_db)
      fail(MODEL, $sformatf("100 kHz against 20 kHz %0.4f dB, expected %0.4f dB", db(gain100 / gain20),
                            expected_relative_db));
    tone(0.0, 0.0);

    // reset in phi2, released while clk is low
    @(negedge clk) #100 rst_n = 1'b0;
    #630 rst_n = 1'b1;
    periods_of_clock(6);

    // reset in phi1 with the chopper crossed, released while clk is high
    for (int n = 0; n < 4; n++) begin
      @(posedge clk);
      #1;
      if (chop2 === 1'b1) n = 4;
    end
    #119 rst_n = 1'b0;
    #910 rst_n = 1'b1;
    periods_of_clock(6);

    // reset pulse shorter than a phase
    @(posedge clk) #40 rst_n = 1'b0;
    #30 rst_n = 1'b1;
    periods_of_clock(6);

    // release 1 ns before and 1 ns after a falling clock edge
    @(posedge clk) #10 rst_n = 1'b0;
    @(negedge clk) #(PERIOD_NS - 1.0) rst_n = 1'b1;
    periods_of_clock(6);
    @(posedge clk) #10 rst_n = 1'b0;
    @(negedge clk) #1 rst_n = 1'b1;
    periods_of_clock(6);

    // the checks must have run
    if (periods < MINIMUM_PERIODS)
      fail(COVERAGE, $sformatf("%0d sample periods checked, fewer than %0d", periods, MINIMUM_PERIODS));

    $display("sample_periods = %0d", periods);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
