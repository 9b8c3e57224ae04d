// split_input_en on sg13g2: behavioural model (zapshift views); delays = typical post-extraction at 0.1 ns input slew, 2 pF
// OUT = (IN AND EN): EN low holds OUT at 0 whatever IN;
// x on OUT while a supply is off, while EN is x or z, and for IN x/z with EN high.
// Supplies are inout ports: drive them 1 (power on) / 0 (ground) from the testbench; any other
// value (0, x, z on a power pin) means that supply is off and OUT is x.
`timescale 1ns/1ps
module split_input_en (IN, EN, OUT, VDDL, VDDH, VSS);
  input IN;
  input EN;
  output OUT;
  inout VDDL;
  inout VDDH;
  inout VSS;
  parameter real TPLH = 2.0852;   // ns, IN edge -> OUT rise (typical, post-extraction)
  parameter real TPHL = 1.8160;   // ns, IN edge -> OUT fall
  parameter real TEN_LH = 2.1087;   // ns, EN edge -> OUT rise (typical, post-extraction)
  parameter real TEN_HL = 1.8431;   // ns, EN edge -> OUT fall
  parameter INVERT = 1'b0;
  wire supplies_on = (VDDL === 1'b1) && (VDDH === 1'b1) && (VSS === 1'b0);
  wire in_level = ((IN === 1'b1) ? 1'b1 : (IN === 1'b0) ? 1'b0 : 1'bx);
  wire en_level = ((EN === 1'b1) ? 1'b1 : (EN === 1'b0) ? 1'b0 : 1'bx);
  reg out_r = 1'bx;
  reg target;
  real d;
  reg en_last = 1'bx;
  // the new OUT and the delay of the arc whose input moved (an enable edge wins over a
  // simultaneous data edge); computed here, not by continuous assigns, so no race with them
  always @(in_level or en_level) begin
    target = (((en_level === 1'bx)) ? 1'bx : (in_level & en_level)) ^ INVERT;
    d = (target === 1'b1) ? TPLH : (target === 1'b0) ? TPHL : ((TPLH < TPHL) ? TPLH : TPHL);
    if (en_level !== en_last)
      d = (target === 1'b1) ? TEN_LH : (target === 1'b0) ? TEN_HL : ((TEN_LH < TEN_HL) ? TEN_LH : TEN_HL);
    en_last = en_level;
    out_r <= #(d) target;
  end
  assign OUT = supplies_on ? out_r : 1'bx;
endmodule
