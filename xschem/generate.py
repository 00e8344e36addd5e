"""Write the footer, bank and bank testbench schematics and symbols from the sizing files."""

import argparse
import sys
from pathlib import Path

from footer.sizes import SizingError, load
from footer.sizes import kit as kit_of

VERSION = "v {xschem version=3.4.5 file_version=1.2}"
SUBCIRCUIT = 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}'
FOOTERS = {"wake_buffer": "footer"}
TESTBENCHES = ("wake_buffer", "log_buffer")
PITCH = 280
# the pattern testbench's periphery, the testbench's own devices rather than the bank's, in the bank's kit
PRECHARGE = {"l": 0.15, "w": 2}
WRITE_DRIVER = {"l": 0.15, "w": 2}


class Sheet:
    def __init__(self, note, kind="K {}", hide="", kit=None):
        self.kit = kit
        self.lines = [VERSION, "G {}", kind, "V {}", "S {}", "E {}"]
        self.lines.append(f"T {{{note}}} 0 -300 0 0 0.3 0.3 {{{hide}}}")
        self.labels = 0
        self.pins = 0

    def text(self, words, x, y, flip=0, size=0.3):
        self.lines.append(f"T {{{words}}} {x} {y} 0 {flip} {size} {size} {{}}")

    def place(self, symbol, x, y, properties, flip=0):
        self.lines.append(f"C {{{symbol}}} {x} {y} 0 {flip} {{{properties}}}")

    def label(self, x, y, net, flip=0):
        self.labels += 1
        self.place("lab_pin.sym", x, y, f"name=l{self.labels} lab={net}", flip)

    def ground(self, x, y):
        self.labels += 1
        self.place("gnd.sym", x, y, f"name=l{self.labels} lab=GND")

    def pin(self, direction, x, y, net):
        self.pins += 1
        symbol = "ipin.sym" if direction == "in" else "iopin.sym"
        self.place(symbol, x, y, f"name=p{self.pins} lab={net}")

    def write(self, path):
        path.write_text("\n".join(self.lines) + "\n")


def whole(value, path, key):
    if not isinstance(value, int) or isinstance(value, bool) or value < 1:
        raise SizingError(f"{path}: {key} must be a whole number of at least 1, not {value!r}")
    return value


def fingers(sizing, path, name):
    device = sizing["footer"][name]
    count = whole(device.get("fingers", 1), path, f"footer.{name}.fingers")
    return count, device["w"] / count


def transistor(sheet, name, x, y, device, width, drain, gate, source, body):
    sheet.place(f"{sheet.kit.primitives}/{device['model']}.sym", x, y,
                f"name={name}\nW={width:g}\nL={device['l']:g}\nnf=1\nmult=1\nmodel={device['model']}\nspiceprefix=X\n")
    sheet.label(x + 20, y - 30, drain, 1)
    sheet.label(x - 20, y, gate)
    sheet.label(x + 20, y, body, 1)
    sheet.label(x + 20, y + 30, source, 1)


def symbol(path, note, pins, half_width, half_height):
    sheet = Sheet(note, SUBCIRCUIT, "hide=instance")
    left, right, top, bottom = -half_width, half_width, -half_height, half_height
    sheet.lines += [f"L 4 {left} {top} {right} {top} {{}}", f"L 4 {left} {bottom} {right} {bottom} {{}}",
                    f"L 4 {left} {top} {left} {bottom} {{}}", f"L 4 {right} {top} {right} {bottom} {{}}"]
    for name, direction, x, y in pins:
        if x < left:
            stub, words = (left, y), (left + 5, y - 6, 0)
        elif x > right:
            stub, words = (right, y), (right - 5, y - 6, 1)
        else:
            stub, words = (x, top), (x - 10, top + 5, 0)
        sheet.lines.append(f"L 4 {x} {y} {stub[0]} {stub[1]} {{}}")
        sheet.lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={name} dir={direction}}}")
        sheet.text(name, words[0], words[1], words[2], 0.2)
    sheet.text("@symname", left + 10, bottom - 25, 0, 0.25)
    sheet.text("@name", left, top - 25, 0, 0.25)
    sheet.write(path)


def footer_pins():
    return [("vgnd", "inout", 80, -20), ("wake", "in", -80, 0), ("vss", "inout", 80, 20)]


def bank_pins(rows, columns):
    return [(f"wl[0:{rows - 1}]", "in", -120, -20), (f"bl[0:{columns - 1}]", "inout", -30, -100),
            (f"blb[0:{columns - 1}]", "inout", 30, -100), ("wake", "in", -120, 20),
            ("vgnd", "inout", 120, -40), ("vdd", "inout", 120, 0), ("vss", "inout", 120, 40)]


def write_footer(folder, name, sizing, path, note):
    sheet = Sheet(note, kit=kit_of(sizing))
    gate, diode = sizing["footer"]["gated_ground"], sizing["footer"]["diode"]
    gate_count, gate_width = fingers(sizing, path, "gated_ground")
    diode_count, diode_width = fingers(sizing, path, "diode")

    sheet.text(f"gated ground, {gate_count} fingers", 0, -120)
    for n in range(gate_count):
        x, y = 100 + (n % 16) * 160, (n // 16) * 160
        transistor(sheet, f"MG{n}", x, y, gate, gate_width, "vgnd", "wake", "vss", "vss")

    top = ((gate_count - 1) // 16 + 1) * 160 + 80
    sheet.text("diode", 0, top - 120)
    for n in range(diode_count):
        transistor(sheet, f"MD{n}", 100 + n * 160, top, diode, diode_width, "vgnd", "vgnd", "vss", "vss")

    for row, (net, direction, _, _) in enumerate(footer_pins()):
        sheet.pin(direction, -300, row * 30, net)
    sheet.write(folder / f"{name}.sch")
    symbol(folder / f"{name}.sym", note, footer_pins(), 60, 60)


def write_bank(folder, name, footer, rows, columns, note):
    sheet = Sheet(note)
    for r in range(rows):
        for c in range(columns):
            x, y = 200 + c * PITCH, r * PITCH
            sheet.place("bitcell.sym", x, y, f"name=xr{r}c{c}")
            sheet.label(x - 40, y - 100, f"bl[{c}]")
            sheet.label(x + 40, y - 100, f"blb[{c}]", 1)
            sheet.label(x - 80, y, f"wl[{r}]")
            sheet.label(x + 80, y - 40, "vdd", 1)
            sheet.label(x + 80, y, "vgnd", 1)
            sheet.label(x + 80, y + 40, "vss", 1)

    x, y = 200, rows * PITCH
    sheet.place(f"{footer}.sym", x, y, "name=xfooter")
    for net, _, dx, dy in footer_pins():
        sheet.label(x + dx, y + dy, net, int(dx > 0))

    for row, (net, direction, _, _) in enumerate(bank_pins(rows, columns)):
        sheet.pin(direction, -200, row * 30, net)
    sheet.write(folder / f"{name}.sch")
    symbol(folder / f"{name}.sym", note, bank_pins(rows, columns), 100, 80)


def supply(sheet, name, x, y, net, value):
    sheet.place("vsource.sym", x, y, f"name={name} value={value} savecurrent=false")
    sheet.label(x, y - 30, net)
    sheet.ground(x, y + 30)


def bank_sheet(name, rows, columns, note, kit=None):
    sheet = Sheet(note, kit=kit)
    sheet.place(f"{name}.sym", 0, 0, "name=xbank")
    for net, _, x, y in bank_pins(rows, columns):
        if net == "vss":
            sheet.ground(x, y)
        else:
            sheet.label(x, y, net, int(x > 0))
    return sheet


def word_lines(sheet, rows):
    sheet.text("word lines", 400, 100)
    for r in range(rows):
        supply(sheet, f"vwl{r}", 400 + r * 100, 200, f"wl[{r}]", "0")


def write_testbench(folder, name, rows, columns, note):
    sheet = bank_sheet(name, rows, columns, note)

    sheet.text("supplies", 400, -200)
    supply(sheet, "vvdd", 400, -100, "vdd", r"\{vdd\}")
    supply(sheet, "vwake", 500, -100, "wake", r"\{vdd\}")

    sheet.text("rail tie, open at 1e15 Ohm until the static bench alters it to 1 mOhm for the tied bank", 700, -200)
    sheet.place("res.sym", 700, -100, "name=rtie value=1e15")
    sheet.label(700, -130, "vgnd")
    sheet.ground(700, -70)

    word_lines(sheet, rows)

    sheet.text("bit lines, 15 fF each outside the bank", 400, 400)
    for side, y in (("bl", 500), ("blb", 900)):
        for c in range(columns):
            x = 400 + c * 100
            supply(sheet, f"v{side}{c}", x, y, f"{side}[{c}]", r"\{vdd\}")
            sheet.place("capa.sym", x, y + 200, f"name=c{side}{c}\nvalue=15f")
            sheet.label(x, y + 170, f"{side}[{c}]")
            sheet.ground(x, y + 230)
    sheet.write(folder / f"{name}_tb.sch")


def write_pattern_testbench(folder, name, rows, columns, note, kit):
    sheet = bank_sheet(name, rows, columns, note, kit)
    precharge = {**PRECHARGE, "model": kit.devices["precharge"]}
    driver = {**WRITE_DRIVER, "model": kit.devices["write_driver"]}

    sheet.text("supplies, wake and the precharge enable (low to precharge)", 400, -200)
    supply(sheet, "vvdd", 400, -100, "vdd", r"\{vdd\}")
    supply(sheet, "vwake", 500, -100, "wake", r"\{vdd\}")
    supply(sheet, "vpre", 600, -100, "pre_b", "0")

    word_lines(sheet, rows)

    sheet.text("bit lines: precharge pfet, write driver, 15 fF outside the bank", 400, 400)
    for side, y in (("bl", 500), ("blb", 1100)):
        for c in range(columns):
            x = 400 + c * 200
            transistor(sheet, f"MP{side}{c}", x, y, precharge, precharge["w"], f"{side}[{c}]", "pre_b", "vdd", "vdd")
            transistor(sheet, f"MN{side}{c}", x, y + 150, driver, driver["w"], f"{side}[{c}]",
                       f"w{side}{c}", "GND", "GND")
            supply(sheet, f"vw{side}{c}", x + 100, y + 250, f"w{side}{c}", "0")
            sheet.place("capa.sym", x, y + 350, f"name=c{side}{c}\nvalue=15f")
            sheet.label(x, y + 320, f"{side}[{c}]")
            sheet.ground(x, y + 380)
    sheet.write(folder / f"{name}_pattern_tb.sch")


def generate(paths, folder):
    banks = []
    for path in paths:
        sizing = load(path)
        name = Path(path).stem
        rows = whole(sizing.get("rows"), path, "rows")
        columns = whole(sizing.get("columns"), path, "columns")
        fingers(sizing, path, "gated_ground")
        fingers(sizing, path, "diode")
        banks.append((path, name, sizing, rows, columns))

    # everything is checked before anything is written, so a bad file leaves the old views in place
    for path, name, sizing, rows, columns in banks:
        note = f"generated by xschem/generate.py from {path}; edit that file or the generator and run make"
        footer = FOOTERS.get(name, f"{name}_footer")
        write_footer(folder, footer, sizing, path, note)
        write_bank(folder, name, footer, rows, columns, note)
        if name in TESTBENCHES:
            write_testbench(folder, name, rows, columns, note)
            write_pattern_testbench(folder, name, rows, columns, note, kit_of(sizing))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("sizing", nargs="+", type=Path)
    parser.add_argument("-o", "--output", type=Path, default=Path(__file__).resolve().parent)
    args = parser.parse_args(argv)
    try:
        generate(args.sizing, args.output)
    except SizingError as error:
        print(f"generate.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
