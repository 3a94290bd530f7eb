#!/usr/bin/env python3
import math
import os
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "measure"))
os.chdir(ROOT)
sys.path.insert(0, os.path.join(ROOT, "tests"))
from harness import case, expect, run_cases  # noqa: E402

import common
import energy
import liberty
import pincap
import tap_resistance
from common import MeasureError

CASES = "tests/cases/measure"
WORK = "build/measure/tests"
INV = "ivhalf__inv_1"
INV_LIB = f"{CASES}/inv_1_tt.lib"
NETLIST = "build/extracted/{cell}.spice"
SCHEMATIC = "build/xschem/{cell}.spice"
FF = 1e-15


def fails(call, *args, **kwargs):
    try:
        call(*args, **kwargs)
    except (MeasureError, liberty.LibertyError):
        return True
    return False


def write(name, text):
    path = os.path.join(WORK, name)
    with open(path, "w") as stream:
        stream.write(text)
    return path


def edited(text, old, new):
    expect(old in text, f"case text lacks {old!r}")
    return text.replace(old, new)


def case_text():
    with open(INV_LIB) as stream:
        return stream.read()


def pin_group(capacitance, rise_range=None, fall_range=None, extra=""):
    ranges = ""
    if rise_range:
        ranges += f"rise_capacitance_range ({rise_range[0]:.7g}, {rise_range[1]:.7g});\n"
    if fall_range:
        ranges += f"fall_capacitance_range ({fall_range[0]:.7g}, {fall_range[1]:.7g});\n"
    text = f'''library (pins) {{
    time_unit : "1ns"; voltage_unit : "1V"; capacitive_load_unit (1, "pf");
    cell (case__ha) {{ pin (A) {{ direction : input; capacitance : {capacitance:.7g}; {ranges} {extra} }} }}
}}'''
    library = liberty.parse(text)
    return liberty.find_pin(liberty.find_cell(library, "case__ha"), "A"), liberty.Units(library)


def states(values, side=True):
    """Rise and fall states of pin A, one pair for each value in fF, B low then high."""
    found = []
    for index, value in enumerate(values):
        state = {"B": index % 2} if side else {}
        found += [{"state": state, "edge": edge, "value": value * FF} for edge in ("rise", "fall")]
    return found


def passed(findings):
    return all(ok for ok, _ in findings)


# pin capacitance statistic

@case
def pincap_ratio_just_past_limit_fails():
    low, high = 5.0, 5.0 * 1.35 ** 2 * 1.005
    middle = math.sqrt(low * high) * 1e-3
    group, units = pin_group(middle, (low * 1e-3, high * 1e-3), (low * 1e-3, high * 1e-3))
    findings = pincap.judge(states([low, high]), group, units)
    expect(not passed(findings))
    expect(any(not ok and "largest state" in text for ok, text in findings))


@case
def pincap_ratio_just_under_limit_passes():
    low, high = 5.0, 5.0 * 1.35 ** 2 * 0.995
    middle = math.sqrt(low * high) * 1e-3
    group, units = pin_group(middle, (low * 1e-3, high * 1e-3), (low * 1e-3, high * 1e-3))
    findings = pincap.judge(states([low, high]), group, units)
    expect(passed(findings), [t for ok, t in findings if not ok])


@case
def pincap_statistic_low_state_first():
    result = pincap.statistic([5.0, 8.0])
    expect((result["min"], result["max"]) == (5.0, 8.0))
    expect(abs(result["value"] - math.sqrt(40.0)) < 1e-12)


@case
def pincap_statistic_high_state_first():
    result = pincap.statistic([8.0, 5.0])
    expect((result["min"], result["max"]) == (5.0, 8.0))
    expect(abs(result["value"] - math.sqrt(40.0)) < 1e-12)


@case
def pincap_half_adder_states_in_both_orders_pass():
    group, units = pin_group(math.sqrt(40.0) * 1e-3, (0.005, 0.008), (0.005, 0.008))
    expect(passed(pincap.judge(states([5.0, 8.0]), group, units)))
    expect(passed(pincap.judge(states([8.0, 5.0]), group, units)))


@case
def pincap_one_state_taken_for_both_fails():
    group, units = pin_group(0.008, (0.008, 0.008), (0.008, 0.008))
    expect(not passed(pincap.judge(states([5.0, 8.0]), group, units)))


@case
def pincap_liberty_11_percent_high_fails():
    group, units = pin_group(4.0e-3 * 1.11)
    expect(not passed(pincap.judge(states([4.0], side=False), group, units)))


@case
def pincap_liberty_11_percent_low_fails():
    group, units = pin_group(4.0e-3 * 0.89)
    expect(not passed(pincap.judge(states([4.0], side=False), group, units)))


@case
def pincap_liberty_at_bench_over_1_11_passes():
    # 1/1.11 is 9.9% below the bench, inside the 10% taken against the bench's value
    group, units = pin_group(4.0e-3 / 1.11)
    expect(passed(pincap.judge(states([4.0], side=False), group, units)))


@case
def pincap_liberty_9_percent_high_passes():
    group, units = pin_group(4.0e-3 * 1.09)
    expect(passed(pincap.judge(states([4.0], side=False), group, units)))


@case
def pincap_range_max_11_percent_high_fails():
    group, units = pin_group(math.sqrt(40.0) * 1e-3, (0.005, 0.008 * 1.11), (0.005, 0.008))
    expect(not passed(pincap.judge(states([5.0, 8.0]), group, units)))


@case
def pincap_range_missing_with_side_states_fails():
    group, units = pin_group(math.sqrt(40.0) * 1e-3)
    expect(not passed(pincap.judge(states([5.0, 8.0]), group, units)))


@case
def pincap_missing_pin_fails():
    text = edited(case_text(), 'pin ("A") {', 'pin ("B") {')
    measured = {INV: {"A": states([4.3191], side=False)}}
    ok, lines = pincap.check([INV], "tt_025C_3v30", write("no_pin.lib", text), NETLIST, SCHEMATIC, WORK, measured)
    expect(not ok and any("pin" in line for line in lines), lines)


@case
def pincap_missing_liberty_fails():
    measured = {INV: {"A": states([4.3191], side=False)}}
    ok, _ = pincap.check([INV], "tt_025C_3v30", f"{WORK}/absent.lib", NETLIST, SCHEMATIC, WORK, measured)
    expect(not ok)


@case
def pincap_garbled_liberty_fails():
    text = case_text()
    measured = {INV: {"A": states([4.3191], side=False)}}
    for name, garbled in (("cut.lib", text[: len(text) // 2]),
                          ("colon.lib", edited(text, "capacitance : 0.0043191;", "capacitance : ;")),
                          ("number.lib", edited(text, "capacitance : 0.0043191;", "capacitance : 4.3fF;"))):
        ok, lines = pincap.check([INV], "tt_025C_3v30", write(name, garbled), NETLIST, SCHEMATIC, WORK, measured)
        expect(not ok, f"{name} passed")


@case
def pincap_failed_ngspice_run_fails():
    ok, lines = pincap.check([INV], "tt_025C_3v30", INV_LIB, f"{CASES}/inv_1_broken.spice", SCHEMATIC,
                             f"{WORK}/broken")
    expect(not ok and any("ngspice" in line for line in lines), lines)


@case
def pincap_bench_covers_every_side_state():
    netlist = f"{CASES}/nand2.spice"
    results = pincap.measure("case__nand2", "tt_025C_3v30", netlist, netlist, f"{WORK}/nand2")
    for pin, other in (("A", "B"), ("B", "A")):
        seen = sorted((s["state"][other], s["edge"]) for s in results[pin])
        expect(seen == [(0, "fall"), (0, "rise"), (1, "fall"), (1, "rise")], seen)
    low = [s["value"] for s in results["A"] if s["state"]["B"] == 0]
    high = [s["value"] for s in results["A"] if s["state"]["B"] == 1]
    print(f"    A of the NAND: {min(low) / FF:.2f} fF with B low, {min(high) / FF:.2f} fF with B high")
    expect(max(low) * 1.2 < min(high))


@case
def pincap_case_liberty_passes():
    ok, lines = pincap.check([INV], "tt_025C_3v30", INV_LIB, NETLIST, SCHEMATIC, f"{WORK}/pincap_case")
    expect(ok, lines)


def real_pincap(corner_name):
    ok, lines = pincap.check([INV], corner_name, f"build/lib/ivhalf__{corner_name}.lib", NETLIST, SCHEMATIC,
                             f"{WORK}/pincap")
    print("\n".join("    " + line for line in lines))
    expect(ok)


@case
def pincap_inv_1_tt_025C_3v30():
    real_pincap("tt_025C_3v30")


@case
def pincap_inv_1_ss_100C_3v00():
    real_pincap("ss_100C_3v00")


# internal energy

@case
def energy_unit_is_capacitance_times_voltage_squared():
    expect(liberty.Units(liberty.read(INV_LIB)).energy == 1e-12)
    text = edited(case_text(), 'capacitive_load_unit (1, "pf");', 'capacitive_load_unit (1, "ff");')
    text = edited(text, 'voltage_unit : "1V";', 'voltage_unit : "1mV";')
    expect(abs(liberty.Units(liberty.parse(text)).energy - 1e-21) < 1e-33)


measured_case = {}


def case_energy(path):
    event = energy.Event(INV, "A")
    ok, lines, measured = energy.check(event, "tt_025C_3v30", path, NETLIST.format(cell=INV),
                                       SCHEMATIC.format(cell=INV), f"{WORK}/energy_case",
                                       measured=measured_case.get("inv"))
    return ok, lines, measured


@case
def energy_case_liberty_passes():
    ok, lines, measured = case_energy(INV_LIB)
    expect(ok, lines)
    measured_case["inv"] = measured


@case
def energy_swapped_rise_and_fall_fails():
    text = case_text().replace("rise_power (", "swap_power (").replace("fall_power (", "rise_power (")
    text = text.replace("swap_power (", "fall_power (")
    ok, lines, _ = case_energy(write("swapped.lib", text))
    expect(not ok, lines)


@case
def energy_doubled_rise_fails():
    text = edited(case_text(), "0.0414382, 0.0406169, 0.0412258", "0.0414382, 0.0812338, 0.0412258")
    ok, lines, _ = case_energy(write("doubled.lib", text))
    expect(not ok, lines)


@case
def energy_doubled_fall_fails():
    text = edited(case_text(), "-0.0080672, -0.0080183, -0.0071496", "-0.0080672, -0.0160366, -0.0071496")
    ok, lines, _ = case_energy(write("doubled_fall.lib", text))
    expect(not ok, lines)


@case
def energy_missing_table_fails():
    text = case_text()
    start = text.index("                fall_power")
    end = text.index("}", start) + 1
    ok, lines, _ = case_energy(write("no_fall.lib", text[:start] + text[end:]))
    expect(not ok and any("fall_power" in line for line in lines), lines)


@case
def energy_unit_slip_of_1000_fails():
    text = edited(case_text(), 'capacitive_load_unit (1, "pf");', 'capacitive_load_unit (1, "ff");')
    event = energy.Event(INV, "A")
    ok, lines, _ = energy.check(event, "tt_025C_3v30", write("ff.lib", text), NETLIST.format(cell=INV),
                                SCHEMATIC.format(cell=INV), f"{WORK}/energy_slip")
    expect(not ok, lines)


@case
def energy_when_picks_the_side_state():
    text = '''library (w) {
    time_unit : "1ns"; voltage_unit : "1V"; capacitive_load_unit (1, "pf");
    cell (case__ha) { pin (S) { direction : output;
        internal_power () { related_pin : "A"; when : "!B"; rise_power (scalar) { values ("1"); } }
        internal_power () { related_pin : "A"; when : "B"; rise_power (scalar) { values ("2"); } }
        internal_power () { related_pin : "B"; when : "A"; rise_power (scalar) { values ("3"); } } } }
}'''
    library = liberty.parse(text)
    high = energy.power_group(library, "case__ha", "S", energy.Event("case__ha", "A", side={"B": 1}))
    low = energy.power_group(library, "case__ha", "S", energy.Event("case__ha", "A", side={"B": 0}))
    expect(high.attributes["when"] == "B" and low.attributes["when"] == "!B")
    expect(fails(energy.power_group, library, "case__ha", "S", energy.Event("case__ha", "A", side={})))


SWITCHED = f"{CASES}/switch_inverter.spice"
SWITCHED_SHARES = {"rise": 0.8, "fall": 0.8, "derate": 1.0}


@case
def energy_deck_time_step_is_10_ps():
    event = energy.Event("case__switch_inv", "A")
    ports, _, _ = common.read_subckt(SWITCHED, event.cell)
    deck, _, _ = energy.write_deck(event, ports, ["Y"], SWITCHED, common.corner("tt_025C_3v30"), 100e-12,
                                   {"Y": 10 * FF}, SWITCHED_SHARES)
    lines = [line.split() for line in deck.splitlines() if line.startswith(".tran")]
    expect(len(lines) == 1 and len(lines[0]) == 5, f"no .tran STEP STOP 0 MAXSTEP line in the deck:\n{deck}")
    step, maximum = float(lines[0][1]), float(lines[0][4])
    expect(abs(step - 10e-12) < 1e-18 and abs(maximum - 10e-12) < 1e-18,
           f"step {step:g} s, largest step {maximum:g} s, not 10 ps")


@case
def energy_switched_load_against_hand_calculation():
    # The ideal-switch inverter charges its 10 fF load through 10 kohm from VPWR, so VPWR gives
    # C*V^2 = 10 fF * (3.3 V)^2 = 108.9 fJ on the rising output and nothing on the falling one, once
    # the leak through 1 Mohm (3.3 uA) is taken off. The internal energy, which takes C*V^2 off the
    # rising output, is zero on both edges.
    hand = 10 * FF * 3.3 ** 2
    event = energy.Event("case__switch_inv", "A")
    results = energy.simulate(event, "tt_025C_3v30", SWITCHED, SWITCHED, 100e-12, 10 * FF, SWITCHED_SHARES,
                              f"{WORK}/switched")
    # keyed by the input edge
    rising, falling = results["fall"], results["rise"]
    shown = [f"{edge} input: {result['direction']} output, VPWR {result['supplies']['VPWR'] / FF:.3f} fJ, "
             f"internal {result['energy'] / FF:.3f} fJ" for edge, result in results.items()]
    print(f"    {shown[0]}\n    {shown[1]}\n    hand calculation {hand / FF:.3f} fJ")
    expect(rising["direction"] == "rise" and falling["direction"] == "fall", shown)
    expect(abs(rising["supplies"]["VPWR"] / hand - 1) <= 0.02, shown)
    expect(abs(falling["supplies"]["VPWR"]) <= 0.02 * hand, shown)
    expect(abs(rising["energy"]) <= 0.02 * hand and abs(falling["energy"]) <= 0.02 * hand, shown)


@case
def energy_inv_1_tt_025C_3v30():
    event = energy.Event(INV, "A")
    ok, lines, _ = energy.check(event, "tt_025C_3v30", "build/lib/ivhalf__tt_025C_3v30.lib",
                                NETLIST.format(cell=INV), SCHEMATIC.format(cell=INV), f"{WORK}/energy")
    print("\n".join("    " + line for line in lines))
    expect(ok)


# tap_1 tie resistance

def resistance(nominal, tc1, tc2, temp):
    # the kit's resistor models take their values at 30 C
    return nominal * (1 + tc1 * (temp - 30) + tc2 * (temp - 30) ** 2)


# nominal values and temperature coefficients of the kit's SPICE resistor models (typical corner)
MCON = (9.3, 1.067e-3, -5.324e-6)
LICON_P = (600.0, 5.25e-4, 3.544e-6)
LICON_N = (182.0, 2.254e-4, -1.038e-6)
LI = (12.3, 6.045e-4, -3.693e-7)


@case
def tap_vgnd_path_against_hand_calculation():
    figures = tap_resistance.measure("build/gds/ivhalf__tap_1.gds", "ivhalf__tap_1", "tt_025C_3v30",
                                     f"{WORK}/tap_real", paths=(("VGND", "VNB", "p"),))
    contacts = resistance(*MCON, 25) + resistance(*LICON_P, 25)
    sheet = resistance(*LI, 25)
    # 0.11 um of li between the mcon and the licon, spread over the rail's 0.48 um at best
    # and squeezed to the contacts' 0.17 um at worst
    low = contacts + sheet * 0.11 / 0.48
    high = contacts + sheet * 0.11 / 0.17
    value = figures["vgnd_vnb_ohm"]
    print(f"    vgnd_vnb_ohm {value:.2f}, hand calculation {low:.2f} to {high:.2f}")
    expect(low <= value <= high)


@case
def tap_li_strip_against_hand_calculation():
    import klayout.db as db
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("strip")
    layer = {name: layout.layer(*spec) for name, spec in tap_resistance.LAYERS.items()}
    # a 0.17 um li strip, ten squares between an mcon under the rail and a licon on the tap
    for rail, x, kind in (("VGND", 0, "p"), ("VPWR", 2000, "n")):
        cell.shapes(layer["met1"]).insert(db.Box(x, 0, x + 170, 170))
        cell.shapes(layer["met1_label"]).insert(db.Text(rail, db.Trans(x + 85, 85)))
        cell.shapes(layer["mcon"]).insert(db.Box(x, 0, x + 170, 170))
        cell.shapes(layer["li"]).insert(db.Box(x, 0, x + 170, 2040))
        cell.shapes(layer["licon"]).insert(db.Box(x, 1870, x + 170, 2040))
        cell.shapes(layer["tap"]).insert(db.Box(x - 120, 1750, x + 290, 2160))
        if kind == "n":
            cell.shapes(layer["nwell"]).insert(db.Box(x - 500, 1400, x + 670, 2500))
    path = os.path.join(WORK, "strip.gds")
    layout.write(path)
    figures = tap_resistance.measure(path, "strip", "tt_025C_3v30", f"{WORK}/tap_strip")
    mcon = resistance(*MCON, 25)
    li = 10 * resistance(*LI, 25)
    for name, licon in (("vgnd_vnb_ohm", LICON_P), ("vpwr_vpb_ohm", LICON_N)):
        hand = mcon + li + resistance(*licon, 25)
        print(f"    {name} {figures[name]:.3f}, hand calculation {hand:.3f}")
        expect(abs(figures[name] / hand - 1) < 1e-3)


def cut_layout(name, layers):
    path = os.path.join(WORK, f"{name}.gds")
    if os.path.exists(path):
        os.remove(path)
    environment = dict(os.environ, CUT_LAYERS=layers, CUT_GDS=path)
    rcfile = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/magic/sky130A.magicrc")
    with open(os.path.join(WORK, f"{name}.log"), "w") as log:
        subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rcfile, f"{CASES}/tap_cut.tcl"],
                       env=environment, stdout=log, stderr=subprocess.STDOUT, check=True)
    expect(os.path.isfile(path), f"Magic wrote no {path}")
    return path


def bench_exit(*arguments):
    result = subprocess.run([sys.executable, "measure/tap_resistance.py", "--corner", "tt_025C_3v30",
                             "--work", f"{WORK}/tap_bench", *arguments], capture_output=True, text=True)
    print("    " + (result.stdout + result.stderr).strip().replace("\n", "\n    "))
    return result.returncode


@case
def tap_licons_removed_fails():
    path = cut_layout("tap_no_licon", "mvnsubdiffcont mvpsubdiffcont")
    expect(bench_exit("--gds", path) != 0)


@case
def tap_mcons_removed_fails():
    path = cut_layout("tap_no_mcon", "viali")
    expect(bench_exit("--gds", path) != 0)


@case
def tap_missing_layout_fails():
    expect(bench_exit("--gds", f"{WORK}/absent.gds") != 0)


@case
def tap_garbled_layout_fails():
    expect(bench_exit("--gds", write("garbled.gds", "not a stream file\n")) != 0)


@case
def tap_tie_in_extracted_netlist_fails():
    expect(bench_exit("--netlist", f"{CASES}/tap_1_tied.spice") != 0)


@case
def tap_unknown_corner_fails():
    expect(fails(tap_resistance.measure, "build/gds/ivhalf__tap_1.gds", "ivhalf__tap_1", "ff_n40C_3v60",
                 f"{WORK}/tap_corner"))


def main():
    shutil.rmtree(WORK, ignore_errors=True)
    os.makedirs(WORK)
    return run_cases((AssertionError, MeasureError, liberty.LibertyError))


if __name__ == "__main__":
    sys.exit(main())
