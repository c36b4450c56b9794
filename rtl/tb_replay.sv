`timescale 1ns/1ps

module tb_replay;

  localparam int CLOCK = 0;
  localparam int RESET = 1;
  localparam int SAMPLE = 2;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic phi1, phi2, chop1, chop2, init;

  rampf_sequencer sequencer (.*);

  string stimulus_path, trace_path;
  integer stimulus, trace, kind, level, count;
  real event_ns;

  initial begin
    if (!$value$plusargs("stimulus=%s", stimulus_path) || !$value$plusargs("trace=%s", trace_path)) begin
      $display("tb_replay: +stimulus and +trace are required");
      $fatal(1);
    end
    stimulus = $fopen(stimulus_path, "r");
    trace = $fopen(trace_path, "w");
    if (stimulus == 0 || trace == 0) begin
      $display("tb_replay: cannot open %s or %s", stimulus_path, trace_path);
      $fatal(1);
    end

    // events in time order, one a line: time in ns, kind, level
    count = $fscanf(stimulus, "%f %d %d\n", event_ns, kind, level);
    while (count == 3) begin
      if (event_ns > $realtime) #(event_ns - $realtime);
      case (kind)
        CLOCK:  clk = level[0];
        RESET:  rst_n = level[0];
        SAMPLE: $fdisplay(trace, "%0.3f %b %b %b %b %b", $realtime, phi1, phi2, chop1, chop2, init);
        default: begin
          $display("tb_replay: unknown event kind %0d", kind);
          $fatal(1);
        end
      endcase
      count = $fscanf(stimulus, "%f %d %d\n", event_ns, kind, level);
    end

    $fclose(stimulus);
    $fclose(trace);
    $display("tb_replay: done");
    $finish;
  end

endmodule
