`timescale 1ns/1fs

module bank_tb;
  parameter ROWS = 16;
  parameter COLUMNS = 16;
  parameter real SLEEP_NS = 10;
  parameter real PRECHARGE_NS = 0.3;
  parameter real SETUP_NS = 0.05;
  parameter real GAP_NS = 0.001;

  reg [ROWS-1:0] wl = 0;
  reg wake = 0;
  reg power = 1;
  reg precharging = 0;
  reg driving = 0;
  reg [COLUMNS-1:0] data = 0;
  wire [COLUMNS-1:0] bl;
  wire [COLUMNS-1:0] blb;
  wire vgnd;
  wire vdd = power;
  wire vss = 1'b0;

  // precharge, its held charge and the write drivers
  assign (weak1, highz0) bl = {COLUMNS{1'b1}};
  assign (weak1, highz0) blb = {COLUMNS{1'b1}};
  assign bl = precharging ? {COLUMNS{1'b1}} : driving ? data : {COLUMNS{1'bz}};
  assign blb = precharging ? {COLUMNS{1'b1}} : driving ? ~data : {COLUMNS{1'bz}};

  // positional, in the layout's pin order
  `BANK bank (wl, bl, blb, wake, vgnd, vdd, vss);

  // sense amplifier
  wire [COLUMNS-1:0] sense;
  genvar bit_index;
  generate
    for (bit_index = 0; bit_index < COLUMNS; bit_index = bit_index + 1) begin : amplifier
      assign sense[bit_index] = bl[bit_index] === 1'b1 && blb[bit_index] === 1'b0 ? 1'b1
                              : bl[bit_index] === 1'b0 && blb[bit_index] === 1'b1 ? 1'b0 : 1'bx;
    end
  endgenerate

  integer row;
  integer failures;
  integer cycle;
  reg [COLUMNS-1:0] word;
  reg [COLUMNS-1:0] early;

  function [COLUMNS-1:0] checkerboard(input integer row, input inverse);
    integer column;
    for (column = 0; column < COLUMNS; column = column + 1)
      checkerboard[column] = ((row + column) % 2 == 1) ^ inverse;
  endfunction

  task write(input integer row, input [COLUMNS-1:0] value, input real hold);
    data = value;
    driving = 1;
    #(SETUP_NS) wl[row] = 1;
    #(hold) wl[row] = 0;
    #(SETUP_NS) driving = 0;
    precharging = 1;
    #(PRECHARGE_NS) precharging = 0;
  endtask

  task read(input integer row, output [COLUMNS-1:0] value);
    precharging = 1;
    #(PRECHARGE_NS) precharging = 0;
    #(SETUP_NS) wl[row] = 1;
    #(1.01 * bank.READ_NS) value = sense;
    wl[row] = 0;
    #(SETUP_NS);
  endtask

  task fill(input inverse);
    for (row = 0; row < ROWS; row = row + 1)
      write(row, checkerboard(row, inverse), bank.WRITE_NS);
  endtask

  task nap;
    wake = 0;
    #(SLEEP_NS) wake = 1;
    #(2 * bank.WAKE_NS);
  endtask

  task begin_case(input string name);
    $display("begin %s", name);
    fill(0);
  endtask

  // every word read back: lost rows must read x, flipped rows the inverse, the rest the checkerboard
  task finish_case(input string name, input [ROWS-1:0] lost, input [ROWS-1:0] flipped, input ok);
    failures = ok ? 0 : 1;
    for (row = 0; row < ROWS; row = row + 1) begin
      read(row, word);
      if (lost[row] ? word !== {COLUMNS{1'bx}} : word !== checkerboard(row, flipped[row])) begin
        failures = failures + 1;
        $display("  row %0d reads %b", row, word);
      end
    end
    $display("case %s %s", name, failures == 0 ? "pass" : "fail");
  endtask

  task pattern(input string name, input inverse);
    $display("begin %s", name);
    fill(inverse);
    for (cycle = 0; cycle < 20; cycle = cycle + 1)
      nap;
    finish_case(name, 0, inverse ? {ROWS{1'b1}} : 0, 1);
  endtask

  task wake_and_read(input integer row, input real delay, output [COLUMNS-1:0] value);
    precharging = 1;
    wake = 0;
    #(SLEEP_NS) precharging = 0;
    wake = 1;
    #(delay) wl[row] = 1;
    #(1.01 * bank.READ_NS) value = sense;
    wl[row] = 0;
    #(2 * bank.WAKE_NS);
  endtask

  task sleep_with_word_line(input integer row, input real lead);
    precharging = 1;
    #(PRECHARGE_NS) precharging = 0;
    #(SETUP_NS) wl[row] = 1;
    #(1.01 * bank.READ_NS);
    if (lead > 0) begin
      wl[row] = 0;
      #(lead) wake = 0;
    end else begin
      wake = 0;
      #(-lead) wl[row] = 0;
    end
    #(SLEEP_NS) wake = 1;
    #(2 * bank.WAKE_NS);
  endtask

  task two_word_lines(input integer first, input integer second, input real overlap);
    precharging = 1;
    #(PRECHARGE_NS) precharging = 0;
    #(SETUP_NS) wl[first] = 1;
    #(1.01 * bank.READ_NS);
    if (overlap > 0) begin
      wl[second] = 1;
      #(overlap) wl[first] = 0;
    end else begin
      wl[first] = 0;
      #(-overlap) wl[second] = 1;
    end
    #(1.01 * bank.READ_NS) wl[second] = 0;
    #(SETUP_NS);
  endtask

  task late_write(input integer row, input [COLUMNS-1:0] value, input real hold);
    precharging = 1;
    #(PRECHARGE_NS) precharging = 0;
    #(SETUP_NS) wl[row] = 1;
    #(1.01 * bank.READ_NS) data = value;
    driving = 1;
    #(hold) wl[row] = 0;
    #(SETUP_NS) driving = 0;
  endtask

  initial begin
    wake = 1;
    #(2 * bank.WAKE_NS);

    pattern("checkerboard", 0);
    pattern("inverse", 1);

    begin_case("word_line_in_sleep");
    wake = 0;
    #(GAP_NS) wl[ROWS / 2] = 1;
    #(1.01 * bank.READ_NS) wl[ROWS / 2] = 0;
    #(SLEEP_NS) wake = 1;
    #(2 * bank.WAKE_NS);
    finish_case("word_line_in_sleep", 1 << (ROWS / 2), 0, 1);

    begin_case("write_in_sleep");
    wake = 0;
    #(GAP_NS) write(ROWS - 3, checkerboard(ROWS - 3, 1), bank.WRITE_NS);
    #(SLEEP_NS) wake = 1;
    #(2 * bank.WAKE_NS);
    finish_case("write_in_sleep", 1 << (ROWS - 3), 0, 1);

    begin_case("word_line_before_wake_time");
    wake_and_read(1, 0.99 * bank.WAKE_NS, word);
    finish_case("word_line_before_wake_time", 1 << 1, 0, 1);

    begin_case("word_line_after_wake_time");
    wake_and_read(1, 1.01 * bank.WAKE_NS, word);
    finish_case("word_line_after_wake_time", 0, 0, word === checkerboard(1, 0));

    begin_case("word_line_high_at_sleep");
    sleep_with_word_line(ROWS - 2, -GAP_NS);
    finish_case("word_line_high_at_sleep", 1 << (ROWS - 2), 0, 1);

    begin_case("word_line_low_at_sleep");
    sleep_with_word_line(ROWS - 2, GAP_NS);
    finish_case("word_line_low_at_sleep", 0, 0, 1);

    begin_case("two_word_lines_first_last");
    two_word_lines(0, ROWS - 1, GAP_NS);
    finish_case("two_word_lines_first_last", 1 | 1 << (ROWS - 1), 0, 1);

    begin_case("two_word_lines_last_first");
    two_word_lines(ROWS - 1, 0, GAP_NS);
    finish_case("two_word_lines_last_first", 1 | 1 << (ROWS - 1), 0, 1);

    begin_case("word_lines_apart");
    two_word_lines(0, ROWS - 1, -GAP_NS);
    finish_case("word_lines_apart", 0, 0, 1);

    begin_case("short_write");
    write(2, checkerboard(2, 1), 0.99 * bank.WRITE_NS);
    finish_case("short_write", 1 << 2, 0, 1);

    begin_case("short_write_of_the_stored_word");
    write(2, checkerboard(2, 0), 0.99 * bank.WRITE_NS);
    finish_case("short_write_of_the_stored_word", 1 << 2, 0, 1);

    begin_case("write_inside_window");
    write(2, checkerboard(2, 1), 1.01 * bank.WRITE_NS);
    finish_case("write_inside_window", 0, 1 << 2, 1);

    begin_case("short_late_write");
    late_write(3, checkerboard(3, 1), 0.99 * bank.WRITE_NS);
    finish_case("short_late_write", 1 << 3, 0, 1);

    begin_case("late_write");
    late_write(3, checkerboard(3, 1), 1.01 * bank.WRITE_NS);
    finish_case("late_write", 0, 1 << 3, 1);

    begin_case("read_window");
    precharging = 1;
    #(PRECHARGE_NS) precharging = 0;
    #(SETUP_NS) wl[4] = 1;
    #(0.99 * bank.READ_NS) early = sense;
    #(0.02 * bank.READ_NS) word = sense;
    wl[4] = 0;
    #(SETUP_NS);
    finish_case("read_window", 0, 0, early === {COLUMNS{1'bx}} && word === checkerboard(4, 0));

    begin_case("short_read");
    precharging = 1;
    #(PRECHARGE_NS) precharging = 0;
    #(SETUP_NS) wl[4] = 1;
    #(0.5 * bank.READ_NS) wl[4] = 0;
    #(SETUP_NS);
    finish_case("short_read", 0, 0, 1);

    begin_case("vdd_low");
    power = 0;
    #(SETUP_NS) power = 1;
    #(SETUP_NS);
    finish_case("vdd_low", {ROWS{1'b1}}, 0, 1);

    begin_case("vdd_low_in_sleep");
    wake = 0;
    #(SETUP_NS) power = 0;
    #(SETUP_NS) power = 1;
    #(SLEEP_NS) wake = 1;
    #(2 * bank.WAKE_NS);
    finish_case("vdd_low_in_sleep", {ROWS{1'b1}}, 0, 1);

    $display("done");
    $finish;
  end
endmodule
