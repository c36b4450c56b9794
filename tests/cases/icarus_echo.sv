// Prints the value of +word= and ends, for the Icarus helper's tests.
module icarus_echo;
  string word;
  initial begin
    if (!$value$plusargs("word=%s", word)) word = "none";
    $display("word = %s", word);
    $finish;
  end
endmodule
