`timescale 1ns / 1ps

module reset_test;

  logic clk = 1'b0, rst_n = 1'b1, fb8 = 1'b0, cmp_out = 1'b0;
  logic sclk = 1'b0, csn = 1'b1, mosi = 1'b0;
  logic miso, hold, tail_pre, gate_pre, pfd_en, cmp_sample, lock, cal_fail;
  logic [4:0] band, cs;
  logic [1:0] tsel, cmp_sel;
  logic [2:0] icp;
  integer unknown = 0;

  nakar_ctrl dut (.*);

  always #4 clk = !clk;
  always #8.3 fb8 = !fb8;

  integer previous;

  task check(input [8 * 16 - 1:0] label);
  begin
    previous = unknown;
    if ($isunknown(miso)) unknown = unknown + 1;
    if ($isunknown(band)) unknown = unknown + 1;
    if ($isunknown(cs)) unknown = unknown + 1;
    if ($isunknown(tsel)) unknown = unknown + 1;
    if ($isunknown(icp)) unknown = unknown + 1;
    if ($isunknown(hold)) unknown = unknown + 1;
    if ($isunknown(tail_pre)) unknown = unknown + 1;
    if ($isunknown(gate_pre)) unknown = unknown + 1;
    if ($isunknown(pfd_en)) unknown = unknown + 1;
    if ($isunknown(cmp_sample)) unknown = unknown + 1;
    if ($isunknown(cmp_sel)) unknown = unknown + 1;
    if ($isunknown(lock)) unknown = unknown + 1;
    if ($isunknown(cal_fail)) unknown = unknown + 1;
    $display("%0s: %0d unknown outputs", label, unknown - previous);
  end
  endtask

`ifdef FORCE_UNKNOWN
  initial force dut.lock = 1'bx;
`endif

  initial begin
    #20 rst_n = 1'b0;
    #1 check("reset asserted");
    #100 check("reset held");
    rst_n = 1'b1;
    #1 check("reset released");
    #2000 check("after 2 us");
    $display("reset_unknown_outputs = %0d", unknown);
    $finish(0);
  end

endmodule
