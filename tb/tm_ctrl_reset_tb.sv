// Reset test of tm_ctrl (iverilog -g2012): the registers start unknown (no
// initial values anywhere); after rst_n goes low, every output must be 0 or 1
// with the inputs at each of several values, with lock high as well, and after
// rst_n rises again with known inputs. Each output bit found x or z counts once
// a look. Prints "looks: N" and, last, the one figure "unknown_outputs = N".
// Compile with -DGATES for the synthesised netlist (same ports).
`timescale 1ns / 1ps
module tm_ctrl_reset_tb;
  logic clk, din, rst_n, lock;  // all unknown at the start (power-up)
  logic [4:0] pin;
  wire  [4:0] code;
  wire        sch_en;

  tm_ctrl dut (.clk, .din, .rst_n, .lock, .pin, .code, .sch_en);

  int looks = 0, unknown = 0;

  task automatic look(string where);
    looks++;
    for (int i = 0; i < 5; i++)
    if ($isunknown(code[i])) begin
      unknown++;
      $display("UNKNOWN code[%0d] = %b %s t=%0t", i, code[i], where, $time);
    end
    if ($isunknown(sch_en)) begin
      unknown++;
      $display("UNKNOWN sch_en = %b %s t=%0t", sch_en, where, $time);
    end
  endtask

  // Inputs at a set of values; clk also toggles while they are held.
  task automatic sweep(string where);
    logic [4:0] pins[4] = '{5'b00000, 5'b11111, 5'b10101, 5'b01010};
    for (int p = 0; p < 4; p++)
    for (int d = 0; d < 2; d++)
    for (int c = 0; c < 2; c++) begin
      pin = pins[p];
      din = d[0];
      clk = c[0];
      #10 look(where);
    end
    for (int i = 0; i < 4; i++) begin
      clk = ~clk;
      din = ~din;
      #10 look({where, ", clocked"});
    end
  endtask

  initial begin
    // Power-up: everything unknown, then RDY drives rst_n low.
    #5 rst_n = 1'b0;
    lock = 1'b0;
    sweep("rst_n low, lock low");
    lock = 1'b1;
    sweep("rst_n low, lock high");
    // Out of reset with known inputs: outputs stay known while clocked.
    lock = 1'b0;
    #10 rst_n = 1'b1;
    sweep("rst_n high after reset, lock low");
    // lock high alone (rst_n high) is a reset as well.
    lock = 1'b1;
    sweep("lock high, rst_n high");
    // Reset from a running state.
    lock = 1'b0;
    #10 rst_n = 1'b0;
    sweep("rst_n low again");

    if (looks == 0) unknown++;  // a test that looked at nothing fails
    $display("looks: %0d", looks);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end
endmodule
