module rampf_model_bench;

  localparam real PI = 3.14159265358979323846;
  localparam real SAMPLE_RATE = 2.0e6;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic phi1, phi2, chop1, chop2, init;
  real vin = 0.0;
  real vout;

  string input_path, output_path;
  real tone_hz = 0.0;
  real amplitude = 0.0;
  real phase_deg = 0.0;
  int samples = 0;
  int reset_periods = 3;
  int source = 0;
  int sink = 0;
  int count = 0;
  logic applied = 1'b0;

  rampf_sequencer sequencer (
    .clk(clk), .rst_n(rst_n), .phi1(phi1), .phi2(phi2), .chop1(chop1), .chop2(chop2), .init(init)
  );

  rampf_model dut (
    .phi1(phi1), .phi2(phi2), .chop1(chop1), .init(init), .vin(vin), .vout(vout)
  );

  // 2 MHz clock
  always #250 clk = ~clk;

  // stimulus: one value a sample from +input=FILE, or a sine of +tone_hz and +amplitude
  // (+phase_deg at the first sample, since a sine at fs/2 from a zero crossing is zero)
  initial begin
    if (!$value$plusargs("output=%s", output_path))
      $fatal(1, "rampf_model_bench: give +output=FILE");
    if ($value$plusargs("input=%s", input_path)) begin
      source = $fopen(input_path, "r");
      if (source == 0)
        $fatal(1, "rampf_model_bench: cannot open %s", input_path);
    end else begin
      if (!$value$plusargs("tone_hz=%f", tone_hz) || !$value$plusargs("amplitude=%f", amplitude)
          || !$value$plusargs("samples=%d", samples))
        $fatal(1, "rampf_model_bench: give +input=FILE, or +tone_hz, +amplitude and +samples");
    end
    void'($value$plusargs("phase_deg=%f", phase_deg));
    void'($value$plusargs("reset_periods=%d", reset_periods));
    sink = $fopen(output_path, "w");
    if (sink == 0)
      $fatal(1, "rampf_model_bench: cannot write %s", output_path);

    repeat (reset_periods) @(negedge clk);
    rst_n = 1'b1;
  end

  // vin changes at the start of phi1 and is taken by the model at its end
  always @(posedge phi1) begin
    applied = 1'b0;
    if (!init) begin
      if (source != 0) begin
        if ($fscanf(source, " %f", vin) != 1) begin
          if (!$feof(source))
            $fatal(1, "rampf_model_bench: %s, sample %0d is not a number", input_path, count);
          $fclose(sink);
          $finish;
        end
        applied = 1'b1;
      end else if (count < samples) begin
        vin = amplitude * $sin(2.0 * PI * tone_hz * count / SAMPLE_RATE + PI * phase_deg / 180.0);
        applied = 1'b1;
      end else begin
        $fclose(sink);
        $finish;
      end
    end
  end

  // output read where the next stage samples it, at the end of phi1
  always @(negedge phi1) begin
    #1;
    if (applied && !init) begin
      $fwrite(sink, "%.15e %.15e\n", vin, vout);
      count = count + 1;
    end
  end

endmodule
