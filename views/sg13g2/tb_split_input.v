`timescale 1ns/1ps
module tb_split_input;
  reg r_IN = 1'b0;
  reg r_VDDL = 1'b1;
  reg r_VDDH = 1'b1;
  reg r_VSS = 1'b0;
  wire VDDL = r_VDDL;
  wire VDDH = r_VDDH;
  wire VSS = r_VSS;
  wire OUT;
  integer errors = 0;
  split_input dut (.IN(r_IN), .OUT(OUT), .VDDL(VDDL), .VDDH(VDDH), .VSS(VSS));
  task check(input exp, input [8*48:1] what);
    begin
      if (OUT !== exp) begin
        $display("FAIL %0s: OUT=%b, expected %b at %0t", what, OUT, exp, $realtime);
        errors = errors + 1;
      end
    end
  endtask
  initial begin
    #(20 * (dut.TPLH + dut.TPHL));
    check(1'b0, "settled low");
    r_IN = 1'b1;
    #(0.9 * dut.TPLH) check(1'b0, "before the rise delay");
    #(0.2 * dut.TPLH) check(1'b1, "after the rise delay");
    #(5 * dut.TPLH);
    r_IN = 1'b0;
    #(0.9 * dut.TPHL) check(1'b1, "before the fall delay");
    #(0.2 * dut.TPHL) check(1'b0, "after the fall delay");
    #(5 * dut.TPHL);
    r_VDDL = 1'b0;
    #1 check(1'bx, "VDDL off");
    r_VDDL = 1'bz;
    #1 check(1'bx, "VDDL floating");
    r_VDDL = 1'b1;
    #1 check(1'b0, "VDDL back on");
    r_VDDH = 1'b0;
    #1 check(1'bx, "VDDH off");
    r_VDDH = 1'bz;
    #1 check(1'bx, "VDDH floating");
    r_VDDH = 1'b1;
    #1 check(1'b0, "VDDH back on");
    r_VSS = 1'b1;
    #1 check(1'bx, "VSS off");
    r_VSS = 1'bz;
    #1 check(1'bx, "VSS floating");
    r_VSS = 1'b0;
    #1 check(1'b0, "VSS back on");
    r_IN = 1'bx;
    #(2 * (dut.TPLH + dut.TPHL)) check(1'bx, "IN unknown");
    r_IN = 1'b1;
    #(2 * (dut.TPLH + dut.TPHL)) check(1'b1, "IN high again");
    if (errors == 0) $display("TB PASS");
    else $display("TB FAIL %0d", errors);
    $finish;
  end
endmodule
