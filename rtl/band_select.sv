//------------------------------------------------------------------------------
// band_select.sv  select code to OTA3 unit enables
//------------------------------------------------------------------------------
module band_select (
  input  logic [1:0] nsel,
  output logic [3:1] en,
  output logic [3:1] en_b
);

  //---- thermometer -----------------------------------------------------------
  // n = 1 + 2*nsel[1] + nsel[0]: unit k+1 on for n > k
  assign en[1] = nsel[1] | nsel[0];
  assign en[2] = nsel[1];
  assign en[3] = nsel[1] & nsel[0];

  //---- complements -----------------------------------------------------------
  assign en_b  = ~en;

endmodule
