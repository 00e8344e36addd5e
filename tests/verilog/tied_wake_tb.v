`timescale 1ns/1fs

module tied_wake_tb;
  parameter ROWS = 16;
  parameter COLUMNS = 16;

  reg [ROWS-1:0] wl = 0;
  reg driving = 1;
  reg [COLUMNS-1:0] data = {COLUMNS / 2{2'b10}};
  wire [COLUMNS-1:0] bl;
  wire [COLUMNS-1:0] blb;
  wire vgnd;
  wire wake = 1'b1;
  wire vdd = 1'b1;
  wire vss = 1'b0;

  assign (weak1, highz0) bl = {COLUMNS{1'b1}};
  assign (weak1, highz0) blb = {COLUMNS{1'b1}};
  assign bl = driving ? data : {COLUMNS{1'bz}};
  assign blb = driving ? ~data : {COLUMNS{1'bz}};

  `BANK bank (wl, bl, blb, wake, vgnd, vdd, vss);

  initial begin
    #(1.01 * bank.WAKE_NS) wl[ROWS - 1] = 1;
    #(bank.WRITE_NS) wl[ROWS - 1] = 0;
    driving = 0;
    #(0.1) wl[ROWS - 1] = 1;
    #(1.01 * bank.READ_NS);
    $display("case tied_wake %s", bl === data && blb === ~data ? "pass" : "fail");
    wl[ROWS - 1] = 0;
    $finish;
  end
endmodule
