module clkd_hold (CLK, CLKD, DIN, Q);
  input CLK, CLKD, DIN;
  output Q;
  wire launch;

  tgdff_model upstream (.D(DIN), .CLK(CLK), .Q(launch));
  errdff_model monitor (.D(launch), .CLK(CLK), .CLKD(CLKD), .Q(Q));
endmodule
