module rampf_model (
  input  logic phi1,
  input  logic phi2,
  input  logic chop1,
  input  logic init,
  input  real  vin,
  output real  vout
);

  localparam real PI = 3.14159265358979323846;
  localparam int COUNT = 30;

  // parameters, read from the file named by +rampf_params=
  real in1, damp1, int1, sum1;
  real in2, fb2, int2, sum2;
  real cpl3, damp3, int3, sum3;
  real gain [1:3];
  real gbw [1:3];
  real offset1 [1:3];
  real offset2 [1:3];
  real hold [1:3];
  real phase1, phase2, swing;

  // outputs and summing nodes, differential, from vcm
  real v1, v2, v3;
  real s1, s2, s3;

  // charges sampled in phi1 onto the plates that join a summing node in phi2
  real q_in1, q_in2, q_fb2;

  // a phase counts only if it began after init
  logic armed1, armed2;

  // The sequencer turns the chopper over on the clock edge that ends phi2, so the
  // state of the period is taken as phi2 begins.
  logic chop_period;

  // names in the parameter file
  function automatic string name_of(input int index);
    case (index)
      0: return "in1";
      1: return "damp1";
      2: return "int1";
      3: return "sum1";
      4: return "in2";
      5: return "fb2";
      6: return "int2";
      7: return "sum2";
      8: return "cpl3";
      9: return "damp3";
      10: return "int3";
      11: return "sum3";
      12: return "a1_a0";
      13: return "a1_gbw";
      14: return "a1_offset1";
      15: return "a1_offset2";
      16: return "a1_hold";
      17: return "a2_a0";
      18: return "a2_gbw";
      19: return "a2_offset1";
      20: return "a2_offset2";
      21: return "a2_hold";
      22: return "a3_a0";
      23: return "a3_gbw";
      24: return "a3_offset1";
      25: return "a3_offset2";
      26: return "a3_hold";
      27: return "phase1";
      28: return "phase2";
      29: return "swing";
      default: return "";
    endcase
  endfunction

  task automatic store(input int index, input real value);
    case (index)
      0: in1 = value;
      1: damp1 = value;
      2: int1 = value;
      3: sum1 = value;
      4: in2 = value;
      5: fb2 = value;
      6: int2 = value;
      7: sum2 = value;
      8: cpl3 = value;
      9: damp3 = value;
      10: int3 = value;
      11: sum3 = value;
      12: gain[1] = value;
      13: gbw[1] = value;
      14: offset1[1] = value;
      15: offset2[1] = value;
      16: hold[1] = value;
      17: gain[2] = value;
      18: gbw[2] = value;
      19: offset1[2] = value;
      20: offset2[2] = value;
      21: hold[2] = value;
      22: gain[3] = value;
      23: gbw[3] = value;
      24: offset1[3] = value;
      25: offset2[3] = value;
      26: hold[3] = value;
      27: phase1 = value;
      28: phase2 = value;
      29: swing = value;
      default: ;
    endcase
  endtask

  task automatic read_parameters();
    string path;
    string key;
    real value;
    int handle;
    int items;
    int index;
    int line;
    logic [COUNT-1:0] seen;
    logic done;

    if (!$value$plusargs("rampf_params=%s", path))
      $fatal(1, "rampf_model: no parameter file, give +rampf_params=FILE");
    handle = $fopen(path, "r");
    if (handle == 0)
      $fatal(1, "rampf_model: cannot open parameter file %s", path);

    seen = '0;
    line = 0;
    done = 1'b0;

    // a flag in place of break, which Icarus 12 does not support
    while (!done && !$feof(handle)) begin
      key = "";
      items = $fscanf(handle, " %s %f ", key, value);
      if (items == -1 || (items == 0 && $feof(handle))) begin
        done = 1'b1;
      end else begin
        line = line + 1;
        if (items != 2)
          $fatal(1, "rampf_model: %s, entry %0d is not a name and a number", path, line);
        index = -1;
        for (int i = 0; i < COUNT; i++)
          if (key == name_of(i)) index = i;
        if (index < 0)
          $fatal(1, "rampf_model: %s, entry %0d has unknown name %s", path, line, key);
        if (seen[index])
          $fatal(1, "rampf_model: %s, %s is given twice", path, key);
        seen[index] = 1'b1;
        store(index, value);
      end
    end
    $fclose(handle);
    if (seen != {COUNT{1'b1}})
      $fatal(1, "rampf_model: %s holds %0d of the %0d parameters", path, $countones(seen), COUNT);

    if (in1 <= 0.0 || int1 <= 0.0 || int2 <= 0.0 || int3 <= 0.0 || sum1 < 0.0 || sum2 < 0.0 || sum3 < 0.0)
      $fatal(1, "rampf_model: %s has a capacitor out of range", path);
  endtask

  // One op-amp over one phase. charge is the charge of its summing island and others
  // the sum of C*V over island capacitors whose far plates are driven by other nodes.
  // The output moves from its old value towards the static finite-gain value by
  // 1 - exp(-2 pi GBW beta t); the summing node follows from charge conservation.
  task automatic settle(input int amp, input real charge, input real others, input real total,
                        input real feedback, input real length, input logic chop,
                        inout real out, output real summing);
    real a0, bandwidth, offset, final_value, remainder, beta;
    a0 = gain[amp];
    bandwidth = gbw[amp];
    offset = chop ? offset1[amp] : offset2[amp];
    beta = feedback / total;

    // a0 or gbw of zero is an ideal op-amp
    if (a0 > 0.0)
      final_value = (-total * offset - charge - others) / (feedback + total / a0);
    else
      final_value = (-total * offset - charge - others) / feedback;
    if (bandwidth > 0.0)
      remainder = $exp(-2.0 * PI * bandwidth * beta * length);
    else
      remainder = 0.0;
    out = remainder * out + (1.0 - remainder) * final_value;

    if (swing > 0.0) begin
      if (out > swing) out = swing;
      if (out < -swing) out = -swing;
    end
    summing = (charge + others + feedback * out) / total;
  endtask

  task automatic clear();
    v1 = 0.0; v2 = 0.0; v3 = 0.0;
    s1 = 0.0; s2 = 0.0; s3 = 0.0;
    q_in1 = 0.0; q_in2 = 0.0; q_fb2 = 0.0;
    armed1 = 1'b0;
    armed2 = 1'b0;
    vout = 0.0;
  endtask

  // end of phi1: every op-amp holds with its integrating capacitor alone, then the
  // sampling capacitors take the input, v1 and A3's opposite output
  //
  // The chopper turns over just before each hold and leaves on the island a charge that
  // follows the output. hold is the relative output change that it makes over a hold,
  // measured at the same corner.
  task automatic end_phase1();
    settle(1, int1 * (s1 - v1) + sum1 * s1 - hold[1] * int1 * v1, 0.0, int1 + sum1, int1, phase1, chop1, v1, s1);
    settle(2, int2 * (s2 - v2) + sum2 * s2 - hold[2] * int2 * v2, 0.0, int2 + sum2, int2, phase1, chop1, v2, s2);
    settle(3, int3 * (s3 - v3) + sum3 * s3 - hold[3] * int3 * v3, 0.0, int3 + sum3, int3, phase1, chop1, v3, s3);
    q_in1 = -in1 * vin;
    q_in2 = -in2 * v1;
    q_fb2 = fb2 * v3;
  endtask

  // end of phi2: charge transfer in every section; A3 takes A2's new output through
  // cpl3 in the same phase, so A2 is settled first
  task automatic end_phase2();
    settle(1, int1 * (s1 - v1) + sum1 * s1 + q_in1, 0.0,
           int1 + sum1 + in1 + damp1, int1 + damp1, phase2, chop_period, v1, s1);
    settle(2, int2 * (s2 - v2) + sum2 * s2 + q_in2 + q_fb2, 0.0,
           int2 + sum2 + in2 + fb2, int2, phase2, chop_period, v2, s2);
    settle(3, int3 * (s3 - v3) + sum3 * s3, -cpl3 * v2,
           int3 + sum3 + cpl3 + damp3, int3 + damp3, phase2, chop_period, v3, s3);
  endtask

  initial begin
    read_parameters();
    clear();
  end

  // Each phase has its own processes, so the model never has to tell from the levels
  // which phase ended while the other rises at the same instant. The phi1 that init
  // holds high ends as init falls and is skipped in every event order, because it was
  // never armed. phi2 rises as init falls, so it is armed without looking at init.
  always @(posedge phi1)
    if (!init) armed1 = 1'b1;

  always @(posedge phi2) begin
    armed2 = 1'b1;
    chop_period = chop1;
  end

  always @(negedge phi1)
    if (init) clear();
    else if (armed1) begin
      end_phase1();
      vout = v3;
    end

  always @(negedge phi2)
    if (init) clear();
    else if (armed2) begin
      end_phase2();
      vout = v3;
    end

  always @(posedge init)
    clear();

endmodule
