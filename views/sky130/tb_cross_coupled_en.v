`timescale 1ns/1ps
module tb_cross_coupled_en;
  reg r_IN = 1'b0;
  reg r_EN = 1'b1;
  reg r_VDDL = 1'b1;
  reg r_VDDH = 1'b1;
  reg r_VSS = 1'b0;
  wire VDDL = r_VDDL;
  wire VDDH = r_VDDH;
  wire VSS = r_VSS;
  wire OUT;
  integer errors = 0;
  cross_coupled_en dut (.IN(r_IN), .EN(r_EN), .OUT(OUT), .VDDL(VDDL), .VDDH(VDDH), .VSS(VSS));
  task check(input exp, input [8*48:1] what);
    begin
      if (OUT !== exp) begin
        $display("FAIL %0s: OUT=%b, expected %b at %0t", what, OUT, exp, $realtime);
        errors = errors + 1;
      end
    end
  endtask
  real settle;
  initial begin
    settle = 20 * (dut.TPLH + dut.TPHL + dut.TEN_LH + dut.TEN_HL);
    #(settle);
    check(1'b0, "settled, IN low, enabled");
    r_IN = 1'b1;
    #(0.9 * dut.TPLH) check(1'b0, "before the IN rise delay");
    #(0.2 * dut.TPLH) check(1'b1, "after the IN rise delay");
    #(settle);
    r_IN = 1'b0;
    #(0.9 * dut.TPHL) check(1'b1, "before the IN fall delay");
    #(0.2 * dut.TPHL) check(1'b0, "after the IN fall delay");
    #(settle);
    r_IN = 1'b1;
    #(settle);
    check(1'b1, "IN high, enabled");
    r_EN = 1'b0;
    #(0.9 * dut.TEN_HL) check(1'b1, "before the EN fall delay");
    #(0.2 * dut.TEN_HL) check(1'b0, "after the EN fall delay");
    #(settle);
    r_IN = 1'b0;
    #(settle) check(1'b0, "EN low, IN low");
    r_IN = 1'b1;
    #(settle) check(1'b0, "EN low, IN high");
    r_IN = 1'bx;
    #(settle) check(1'b0, "EN low, IN x");
    r_IN = 1'bz;
    #(settle) check(1'b0, "EN low, IN z");
    r_IN = 1'b0;
    #(settle) check(1'b0, "EN low, IN low");
    r_IN = 1'b1;
    #(settle) check(1'b0, "EN low, IN high");
    r_EN = 1'b1;
    #(0.9 * dut.TEN_LH) check(1'b0, "before the EN rise delay");
    #(0.2 * dut.TEN_LH) check(1'b1, "after the EN rise delay");
    #(settle);
    r_EN = 1'bx;
    #(settle) check(1'bx, "EN x");
    r_EN = 1'bz;
    #(settle) check(1'bx, "EN z");
    r_EN = 1'b1;
    #(settle) check(1'b1, "EN high again");
    r_VDDL = 1'b0;
    #1 check(1'bx, "VDDL off");
    r_VDDL = 1'bz;
    #1 check(1'bx, "VDDL floating");
    r_VDDL = 1'b1;
    #1 check(1'b1, "VDDL back on");
    r_VDDH = 1'b0;
    #1 check(1'bx, "VDDH off");
    r_VDDH = 1'bz;
    #1 check(1'bx, "VDDH floating");
    r_VDDH = 1'b1;
    #1 check(1'b1, "VDDH back on");
    r_VSS = 1'b1;
    #1 check(1'bx, "VSS off");
    r_VSS = 1'bz;
    #1 check(1'bx, "VSS floating");
    r_VSS = 1'b0;
    #1 check(1'b1, "VSS back on");
    r_IN = 1'bx;
    #(settle) check(1'bx, "IN unknown, enabled");
    r_IN = 1'b0;
    #(settle) check(1'b0, "IN low again");
    if (errors == 0) $display("TB PASS");
    else $display("TB FAIL %0d", errors);
    $finish;
  end
endmodule
