// Does not compile (a missing semicolon), for the Icarus helper's tests.
module icarus_broken;
  initial $display("never")
endmodule
