// cross_coupled on sky130: behavioural model (zapshift views); delays = typical post-extraction at 0.1 ns input slew, 2 pF
// Supplies are inout ports: drive them 1 (power on) / 0 (ground) from the testbench; any other
// value (0, x, z on a power pin) means that supply is off and OUT is x.
`timescale 1ns/1ps
module cross_coupled (IN, OUT, VDDL, VDDH, VSS);
  input IN;
  output OUT;
  inout VDDL;
  inout VDDH;
  inout VSS;
  parameter real TPLH = 1.7228;   // ns, IN rise -> OUT rise (typical, post-extraction)
  parameter real TPHL = 1.6264;   // ns, IN fall -> OUT fall
  wire supplies_on = (VDDL === 1'b1) && (VDDH === 1'b1) && (VSS === 1'b0);
  wire in_level = (IN === 1'b1) ? 1'b1 : (IN === 1'b0) ? 1'b0 : 1'bx;
  wire out_delayed;
  assign #(TPLH, TPHL) out_delayed = in_level;
  assign OUT = supplies_on ? out_delayed : 1'bx;
endmodule
