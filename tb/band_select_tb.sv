//------------------------------------------------------------------------------
// band_select_tb.sv  self-checking bench of the band-select decoder
//------------------------------------------------------------------------------
module band_select_tb;

  logic [1:0] nsel;
  logic [3:1] en, en_b;
  int         failures = 0;
  int         unknowns = 0;

  band_select dut (.nsel(nsel), .en(en), .en_b(en_b));

  //---- reference model ---------------------------------------------------------
  // n = 1 + code units on: unit k+1 enabled for n > k
  function automatic logic [3:1] thermometer(input logic [1:0] code);
    int n = 1 + code;
    for (int k = 1; k <= 3; k++)
      thermometer[k] = (n > k);
  endfunction

  //---- one check ---------------------------------------------------------------
  task automatic check(input string what);
    logic [3:1] want = thermometer(nsel);
    // Icarus 13's $isunknown reads a concatenation as unknown even when known; a
    // reduction XOR is x for any x or z bit.
    if ((^{en, en_b}) === 1'bx) begin
      unknowns++;
      $display("unknown: %s nsel=%b en=%b en_b=%b", what, nsel, en, en_b);
    end
    if (en !== want || en_b !== ~want) begin
      failures++;
      $display("failure: %s nsel=%b en=%b en_b=%b want %b %b", what, nsel, en, en_b, want, ~want);
    end
  endtask

  initial begin
    //---- reset: undriven select, then every code once ---------------------------
    nsel = 2'bxx;
    #10;
    for (int c = 0; c < 4; c++) begin
      nsel = c[1:0];
      #10 check("code");
    end

    //---- every ordered pair of codes --------------------------------------------
    for (int a = 0; a < 4; a++)
      for (int b = 0; b < 4; b++) begin
        if (a == b) continue;
        nsel = a[1:0];
        #10 check("from");
        nsel = b[1:0];
        #1  check("to, one step after");
        #9  check("to, settled");
      end

    $display("failures = %0d", failures);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
