import math
import re
from pathlib import Path

from .. import sizes
from ..errors import FooterError

FIGURES = (("wake-ns", "WAKE_NS"), ("read-ns", "READ_NS"), ("write-ns", "WRITE_NS"))


class VerilogError(FooterError):
    pass


def load(path):
    path = Path(path)
    try:
        sizing = sizes.read(path)
    except sizes.SizingError as error:
        raise VerilogError(str(error)) from None
    name = sizing.get("name")
    if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
        raise VerilogError(f"{path}: name must be a Verilog identifier, not {name!r}")
    for key in ("rows", "columns"):
        value = sizing.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 1:
            raise VerilogError(f"{path}: {key} must be a whole number above 0, not {value!r}")
    return name, sizing["rows"], sizing["columns"]


def figure(option, value):
    if isinstance(value, bool):
        raise VerilogError(f"--{option} {value!r} is not a number of ns")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise VerilogError(f"--{option} {value!r} is not a number of ns") from None
    if not math.isfinite(number) or number <= 0:
        raise VerilogError(f"--{option} must be a finite number of ns above 0, not {value!r}")
    # the model counts time in femtoseconds, so a figure must round to at least one
    if round(number * 1e6) < 1:
        raise VerilogError(f"--{option} {value!r} is below the model's resolution of 1 fs")
    return number


def command(sizing, figures, output):
    words = ["footer", "verilog", "--sizing", str(sizing)]
    for (option, _), number in zip(FIGURES, figures):
        words += [f"--{option}", repr(number)]
    return " ".join(words + ["--output", str(output)])


def text(name, rows, columns, figures, line):
    defaults = ",\n".join(f"  parameter real {parameter} = {number!r}"
                          for (_, parameter), number in zip(FIGURES, figures))
    return f"""{line}
`timescale 1ns/1fs

`ifdef SYNTHESIS
(* blackbox *)
`endif
module {name} #(
{defaults}
) (
  input [{rows - 1}:0] wl,
  inout [{columns - 1}:0] bl,
  inout [{columns - 1}:0] blb,
  input wake,
  inout vgnd,
  inout vdd,
  inout vss
);

// yosys, which defines SYNTHESIS, takes no real variables, so it reads the ports alone as a black box
`ifndef SYNTHESIS
  localparam ROWS = {rows};
  localparam COLUMNS = {columns};
""" + BODY


BODY = r"""
  // iverilog parses specify timing checks but does not run them, so every rule is checked in the block below.
  localparam time WAKE_FS = WAKE_NS * 1e6;
  localparam time READ_FS = READ_NS * 1e6;
  localparam time WRITE_FS = WRITE_NS * 1e6;

  reg [COLUMNS-1:0] words [0:ROWS-1];
  reg [ROWS-1:0] high = 0;
  reg [ROWS-1:0] spoiled = 0;
  reg [ROWS-1:0] writing = 0;
  time risen [0:ROWS-1];
  time written [0:ROWS-1];
  time woke = 0;
  time now;
  reg powered = 0;
  // a wake high from time 0 counts as risen at time 0
  reg awake = 1;
  integer row;
  integer column;
  integer selected;
  event opened;
  string where = $sformatf("%m");

  // read drive
  // The zero side is pulled at pull0, so a weak1 precharge hold gives way to it and a strong write driver overrides
  // it. Until the read window has passed, both bit lines are pulled towards x.
  reg driving = 0;
  reg [COLUMNS-1:0] pull;
  assign (highz1, pull0) bl = driving ? pull : {COLUMNS{1'b1}};
  assign (highz1, pull0) blb = driving ? ~pull : {COLUMNS{1'b1}};

  task lose(input integer row, input string reason);
    words[row] = {COLUMNS{1'bx}};
    spoiled[row] = high[row];
    $display("angle-footer: %s: %0.4f ns: word %0d lost, %s", where, $realtime, row, reason);
  endtask

  always @(wl or wake or vdd or bl or blb or opened) begin
    now = $realtime * 1e6;

    // supply
    if (vdd !== 1'b1) begin
      if (powered)
        $display("angle-footer: %s: %0.4f ns: vdd fell, every word lost", where, $realtime);
      for (row = 0; row < ROWS; row = row + 1)
        words[row] = {COLUMNS{1'bx}};
      spoiled = spoiled | high;
    end
    powered = vdd === 1'b1;

    // falling word lines
    for (row = 0; row < ROWS; row = row + 1)
      if (high[row] && wl[row] !== 1'b1) begin
        if (writing[row] && !spoiled[row] && now - written[row] < WRITE_FS)
          lose(row, $sformatf("its word line fell %0.4f ns into a write, inside the write window of %0.4f ns",
                              (now - written[row]) / 1e6, WRITE_NS));
        high[row] = 0;
        spoiled[row] = 0;
        writing[row] = 0;
      end

    // wake
    if (wake === 1'b1 && !awake)
      woke = now;
    if (wake !== 1'b1 && awake)
      for (row = 0; row < ROWS; row = row + 1)
        if (high[row] && !spoiled[row])
          lose(row, "its word line was high when wake fell");
    awake = wake === 1'b1;

    // rising word lines
    for (row = 0; row < ROWS; row = row + 1)
      if (!high[row] && wl[row] === 1'b1) begin
        high[row] = 1;
        risen[row] = now;
        if (!powered)
          lose(row, "its word line rose without vdd");
        else if (!awake)
          lose(row, "its word line rose while wake was low");
        else if (now - woke < WAKE_FS)
          lose(row, $sformatf("its word line rose %0.4f ns after wake, inside the wake time of %0.4f ns",
                              (now - woke) / 1e6, WAKE_NS));
        fork
          #(READ_NS) -> opened;
        join_none
      end

    // two word lines
    if ($countones(high) > 1)
      for (row = 0; row < ROWS; row = row + 1)
        if (high[row] && !spoiled[row])
          lose(row, "two word lines were high at once");

    // writes
    // Until the bank drives, bit lines apart are a write even where they hold the stored bit. Once it drives, only a
    // pair apart against the stored bit is known to come from a write driver.
    selected = -1;
    for (row = 0; row < ROWS; row = row + 1)
      if (high[row])
        selected = selected == -1 ? row : -2;
    if (selected >= 0 && !spoiled[selected])
      for (column = 0; column < COLUMNS; column = column + 1)
        if ((bl[column] ^ blb[column]) === 1'b1
            && (!driving || words[selected][column] !== bl[column])) begin
          words[selected][column] = bl[column];
          writing[selected] = 1;
          written[selected] = now;
        end

    // reads
    driving = powered && high != 0;
    if (selected >= 0 && now - risen[selected] >= READ_FS)
      pull = words[selected];
    else
      pull = {COLUMNS{1'bx}};
  end
`endif
endmodule
"""


def write(sizing, wake_ns, read_ns, write_ns, output=None):
    name, rows, columns = load(sizing)
    figures = [figure(option, value) for (option, _), value in zip(FIGURES, (wake_ns, read_ns, write_ns))]
    output = Path(output or Path("views") / f"{name}.v")
    line = (f"// generated by `{command(sizing, figures, output)}` from {sizing} and footer/views/verilog.py; "
            "edit those, not this file")
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text(name, rows, columns, figures, line))
    return output
