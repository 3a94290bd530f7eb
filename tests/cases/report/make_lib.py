# writes the case libraries in tests/cases/report/lib, every table linear in slew and load
# usage: python3 tests/cases/report/make_lib.py tests/cases/report/lib
import sys
SLEWS = (0.05, 0.4)
LOADS = (0.002, 0.018)

def table(kind, a, b=0.0, c=0.0, indent="                "):
    rows = []
    for s in SLEWS:
        rows.append('"' + ", ".join(f"{a + b * s + c * l:.6g}" for l in LOADS) + '"')
    return (f'{indent}{kind} ("grid_2_2") {{\n'
            f'{indent}    index_1 ("{SLEWS[0]}, {SLEWS[1]}");\n'
            f'{indent}    index_2 ("{LOADS[0]}, {LOADS[1]}");\n'
            f'{indent}    values ({", ".join(rows)});\n'
            f'{indent}}}\n')

def input_pin(name, value, rise, fall):
    return (f'        pin ("{name}") {{\n'
            f'            direction : "input";\n'
            f'            capacitance : {value};\n'
            f'            rise_capacitance_range ({rise[0]}, {rise[1]});\n'
            f'            fall_capacitance_range ({fall[0]}, {fall[1]});\n'
            f'        }}\n')

def arc(related, when, delays, energies):
    text = '            timing () {\n'
    text += f'                related_pin : "{related}";\n'
    if when:
        text += f'                when : "{when}";\n'
    for kind, a in zip(("cell_rise", "cell_fall"), delays):
        text += table(kind, a, 0.2, 5.0)
    text += table("rise_transition", 0.1, 0.1, 4.0)
    text += table("fall_transition", 0.08, 0.1, 3.0)
    text += '            }\n'
    text += '            internal_power () {\n'
    text += f'                related_pin : "{related}";\n'
    if when:
        text += f'                when : "{when}";\n'
    for kind, a in zip(("rise_power", "fall_power"), energies):
        text += table(kind, a)
    text += '            }\n'
    return text

def half_adder(name, area, offset, capacitance):
    a_cap, a_rise, a_fall, b_cap, b_rise, b_fall = capacitance
    text = f'    cell ("{name}") {{\n        area : {area};\n'
    text += input_pin("A", a_cap, a_rise, a_fall) + input_pin("B", b_cap, b_rise, b_fall)
    text += '        pin ("S") {\n            direction : "output";\n            function : "(A ^ B)";\n'
    text += arc("A", "!B", (0.10 + offset, 0.09 + offset), (0.010, 0.008))
    text += arc("A", "B", (0.14 + offset, 0.12 + offset), (0.012, 0.009))
    text += arc("B", "!A", (0.10 + offset, 0.09 + offset), (0.010, 0.008))
    text += arc("B", "A", (0.14 + offset, 0.12 + offset), (0.012, 0.009))
    text += '        }\n'
    text += '        pin ("CO") {\n            direction : "output";\n            function : "(A & B)";\n'
    text += arc("A", "", (0.20 + offset, 0.16 + offset), (0.0, 0.0))
    text += arc("B", "", (0.20 + offset, 0.16 + offset), (0.0, 0.0))
    text += '        }\n    }\n'
    return text

def full_adder(name, area, capacitance):
    """S has a timing group for each side state, whose delays put the slowest rise
    and the slowest fall in different states; CO has one group an input."""
    inputs = ("A", "B", "CI")
    text = f'    cell ("{name}") {{\n        area : {area};\n'
    for pin, value in zip(inputs, capacitance):
        text += input_pin(pin, value, (round(value * 0.9, 6), round(value * 1.1, 6)),
                          (round(value * 0.95, 6), round(value * 1.05, 6)))
    text += '        pin ("S") {\n            direction : "output";\n            function : "(A ^ B ^ CI)";\n'
    for i, pin in enumerate(inputs):
        first, second = (p for p in inputs if p != pin)
        for k, (x, y) in enumerate(((0, 0), (0, 1), (1, 0), (1, 1))):
            when = ("" if x else "!") + first + "&" + ("" if y else "!") + second
            delays = (0.30 + 0.01 * i + 0.02 * k, 0.25 + 0.01 * i + 0.03 * (3 - k))
            text += arc(pin, when, delays, (0.020 + 0.001 * k, 0.015 + 0.001 * k))
    text += '        }\n'
    text += '        pin ("CO") {\n            direction : "output";\n            function : "((A & B) | (CI & (A | B)))";\n'
    for i, pin in enumerate(inputs):
        text += arc(pin, "", (0.40 + 0.01 * i, 0.35 + 0.01 * i), (0.0, 0.0))
    text += '        }\n    }\n'
    return text

def or2(name, area):
    text = f'    cell ("{name}") {{\n        area : {area};\n'
    text += input_pin("A", 0.0024, (0.0023, 0.0025), (0.0023, 0.0025))
    text += input_pin("B", 0.0026, (0.0025, 0.0027), (0.0025, 0.0027))
    text += '        pin ("X") {\n            direction : "output";\n            function : "(A | B)";\n'
    text += arc("A", "", (0.15, 0.13), (0.005, 0.004)) + arc("B", "", (0.16, 0.14), (0.005, 0.004))
    text += '        }\n    }\n'
    return text

def library(corner, vdd):
    text = f'/* case library of tests/report.test, written by tests/cases/report/make_lib.py, every table linear in slew and load */\n'
    text += f'library ("ivhalf__{corner}") {{\n'
    text += '    delay_model : "table_lookup";\n    time_unit : "1ns";\n    voltage_unit : "1V";\n'
    text += '    capacitive_load_unit (1.0, "pf");\n'
    text += f'    nom_voltage : {vdd};\n'
    text += '    slew_lower_threshold_pct_rise : 20.0;\n    slew_upper_threshold_pct_rise : 80.0;\n'
    text += '    cell ("ivhalf__inv_1") {\n        area : 5.8608;\n'
    text += input_pin("A", 0.0025, (0.0025, 0.0025), (0.0025, 0.0025))
    text += '        pin ("Y") {\n            direction : "output";\n            function : "(!A)";\n'
    text += '            timing () {\n                related_pin : "A";\n'
    text += table("cell_rise", 0.05, 0.2, 5.0) + table("cell_fall", 0.04, 0.2, 5.0)
    text += table("rise_transition", 0.08, 0.0, 7.5) + table("fall_transition", 0.06, 0.0, 7.5)
    text += '            }\n        }\n    }\n'
    text += half_adder("ivhalf__ha16_1", 19.536, 0.0,
                       (0.0063, (0.005, 0.008), (0.0052, 0.0079), 0.0065, (0.0061, 0.0069), (0.006, 0.007)))
    text += half_adder("ivhalf__ha18_1", 21.4896, 0.01,
                       (0.0061, (0.0051, 0.0074), (0.005, 0.0075), 0.0064, (0.006, 0.0068), (0.0059, 0.0069)))
    text += half_adder("ivhalf__haxs_1", 21.4896, 0.02,
                       (0.0046, (0.0045, 0.0047), (0.0044, 0.0048), 0.0047, (0.0046, 0.0048), (0.0045, 0.0049)))
    text += full_adder("ivhalf__fa28_1", 48.84, (0.0071, 0.0073, 0.0066))
    text += or2("ivhalf__or2_1", 11.7216)
    text += '}\n'
    return text

folder = sys.argv[1]
for corner, vdd in (("tt_025C_3v30", 3.3), ("ss_100C_3v00", 3.0)):
    with open(f"{folder}/ivhalf__{corner}.lib", "w") as stream:
        stream.write(library(corner, vdd))
