"""Model bench: parameters of the regulator model from operating-point runs, and the model's figures.

The closed regulator (the drawn core where the configuration has its layout) is solved at
the corner in four cases. Its net voltages bias a copy of every element of the model,
taken at its schematic size, whose terminal admittances, currents and noise are read
with the kit's models. Wiring capacitance comes from the core's netlist. The
transistors' own rejection and noise sweeps of the same run are the reference.
"""

import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from rhorail import loopgain, model, spicerun
from rhorail.wrdata import read_columns

ROOT = Path(__file__).resolve().parents[1]
TEST_FREQUENCY = 1e5
DRIVES = 5
ROW_FREQUENCY = 1e5
REJECTION_SWEEP = (1e3, 1e7, 20)
NOISE_SWEEP = (1e3, 1e7, 50)

# name, light range, load resistance (divider only, and 20 uA light or 200 uA heavy at 1.0 V)
CASES = (("heavy_0", 0, 1e12), ("heavy_max", 0, 5e3), ("light_0", 1, 1e12), ("light_max", 1, 50e3))
HEAVY = ("heavy_0", "heavy_max")
RANGES = (("light", ("light_0", "light_max")), ("heavy", HEAVY))

# where each level of the model is read: core ports by their bench nets, the rest by hierarchy
CORE_PORTS = {"vrect": "vrect", "vout": "vout", "fbin": "fb", "vref": "vref", "ib_ea": "ib_ea",
              "en": "en", "light_h": "xldo.light_h"}
OUTPUT_NETS = {"vout": "vout", "fb": "fb"}
TERMINALS = {"sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "sg13_hv_nmos": 4, "sg13_hv_pmos": 4,
             "rppd": 3, "rhigh": 3, "cap_cmim": 2, "ibias": 5}
# blocks of the library that the model takes whole, with the instance that the regulator deck gives them
BLOCKS = {"ibias": "xbias"}
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class BenchError(Exception):
    pass


def spice_number(text, where):
    match = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*", text.lower())
    if not match:
        raise BenchError(f"{where}: not a number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2) or "", 1.0)


# schematic sizes

class Part:
    def __init__(self, name, terminals, kind, parameters, level):
        self.name = name
        self.terminals = terminals
        self.kind = kind
        self.parameters = parameters
        self.level = level

    def size(self, key):
        for field in self.parameters.split():
            if field.lower().startswith(key + "="):
                return spice_number(field.split("=", 1)[1], f"{self.name} {key}")
        raise BenchError(f"{self.name}: no {key} in its instance line")


def parts(path, level, subcircuit=None):
    found = {}
    inside = subcircuit is None
    for line in path.read_text().splitlines():
        fields = line.split("$")[0].split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = subcircuit is not None and fields[1].lower() == subcircuit
            continue
        if keyword == ".ends":
            inside = subcircuit is None
            continue
        if not inside or keyword[0] not in "xr":
            continue
        kind = next((field for field in fields[1:] if field.lower() in TERMINALS), None)
        if kind is not None:
            count = TERMINALS[kind.lower()]
            parameters = " ".join(fields[2 + count:])
        elif keyword[0] == "r" and len(fields) >= 4:
            kind, count, parameters = "resistor", 2, fields[3]
        else:
            continue
        terminals = tuple("vss" if net == "0" else net.lower() for net in fields[1:1 + count])
        found[fields[0].upper()] = Part(fields[0].upper(), terminals, kind.lower(), parameters, level)
    return found


def schematic_parts():
    found = {}
    found.update(parts(ROOT / "bench" / "model.sp", "bench"))
    found.update(parts(ROOT / "spice" / "ldo.sp", "output", "ldo"))
    found.update(parts(ROOT / "spice" / "ldo_core.sp", "core", "ldo_core"))
    chosen = []
    for name, terminals in model.circuit():
        part = found.get(name)
        if part is None:
            raise BenchError(f"model element {name} is not in the schematic")
        # the reference resistor's far end is the ideal bench source, ground for the model
        schematic = terminals if name == "RREF" else part.terminals
        if schematic != terminals:
            raise BenchError(f"model element {name} joins {' '.join(terminals)}, "
                             f"the schematic {' '.join(schematic)}")
        chosen.append(part)
    return chosen


def probe(node, level):
    if node == "vss":
        return None
    if level == "core":
        return CORE_PORTS.get(node, f"xldo.xcore.{node}")
    if level == "output":
        return OUTPUT_NETS.get(node, f"xldo.{node}")
    return node


# kit mismatch

def kit_folder():
    for line in Path(os.environ["SIGNOFF_HEADER"]).read_text().splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".lib" and "cornerMOSlv" in fields[1]:
            return Path(fields[1]).parent
    raise BenchError(f"{os.environ['SIGNOFF_HEADER']}: no .lib line of the MOS corners")


def kit_parameters(path, names):
    if not path.is_file():
        raise BenchError(f"{path}: no such kit file")
    text = path.read_text()
    values = {}
    for name in names:
        match = re.search(rf"(?im)^[.+]\s*(?:param\s+)?{name}\s*=\s*(\S+)", text)
        if not match:
            raise BenchError(f"{path}: no {name}")
        values[name] = spice_number(match.group(1), f"{path} {name}")
    return values


def resistor_mismatch(folder, kind):
    """Relative sheet, width and length deviations of a kit resistor, from its model card."""
    path = folder / "resistors_mod_mismatch.lib"
    if not path.is_file():
        raise BenchError(f"{path}: no such kit file")
    text = path.read_text()
    body = re.search(rf"(?ims)^\.subckt\s+{kind}\b(.*?)^\.ends", text)
    card = body and re.search(r"(?im)^N\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)", body.group(1))
    model_card = card and re.search(rf"(?ims)^\.model\s+{card.group(1)}\s+r3_cmc(.*?)(?=^\.|\Z)", text)
    if not model_card:
        raise BenchError(f"{path}: no r3_cmc model card for {kind}")
    values = {}
    for key in ("smm_rsh", "smm_w", "smm_l"):
        match = re.search(rf"(?im)^\+\s*{key}\s*=\s*(\S+)", model_card.group(1))
        if not match:
            raise BenchError(f"{path}: no {key} for {kind}")
        values[key] = spice_number(match.group(1), f"{path} {key}")
    edge = re.search(r"(?im)^\+\s*weff\s*=\s*w\s*([-+]\s*[0-9.e-]+)", body.group(1))
    values["weff"] = float(edge.group(1).replace(" ", "")) if edge else 0.0
    return values


def mismatch(folder):
    sets = {}
    for family, file in (("lv", "sg13g2_moslv_mismatch.lib"), ("hv", "sg13g2_moshv_mismatch.lib")):
        for polarity in ("nmos", "pmos"):
            stem = f"sg13g2_{family}_{polarity}"
            names = [f"{stem}_{key}_mm" for key in ("delvto", "factuo", "dw", "dl")]
            values = kit_parameters(folder / file, names)
            sets[f"sg13_{family}_{polarity}"] = [values[name] for name in names]
    for kind in ("rppd", "rhigh"):
        sets[kind] = resistor_mismatch(folder, kind)
    return sets


def sigma(part, record, levels, sets):
    """Standard deviation of the element's own current from mismatch (A)."""
    if part.kind in ("cap_cmim", "resistor") or part.kind in BLOCKS:
        return 0.0
    width, length = part.size("w"), part.size("l")
    area = width * length * 1e12
    if part.kind in ("rppd", "rhigh"):
        card = sets[part.kind]
        # deviations as the kit's resistor model scales them, lengths in um
        wide, long = (width + card["weff"]) * 1e6, length * 1e6
        relative = math.sqrt((card["smm_rsh"] / 100) ** 2 / (wide * long)
                             + (card["smm_w"] / math.sqrt(long) / wide) ** 2
                             + (card["smm_l"] / math.sqrt(wide) / long) ** 2)
        a, b = part.terminals[:2]
        current = -record["g"][0][1] * (levels[a] - levels[b])
        return abs(current) * relative
    threshold, mobility, delta_w, delta_l = sets[part.kind]
    gm = record["g"][0][1]
    relative = math.sqrt(mobility ** 2 / area + (delta_w / width) ** 2 + (delta_l / length) ** 2)
    return math.hypot(gm * threshold / math.sqrt(area), record["current"] * relative)


# decks

def simulate(folder, stem, text):
    return spicerun.run(folder, stem, text, BenchError)


def regulator_deck():
    lines = [
        "model: the closed regulator in each case, with its rejection and noise sweeps",
        f'.include "{os.environ["SIGNOFF_HEADER"]}"',
        f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
        f'.include "{ROOT}/spice/ldo.sp"',
        f'.include "{ROOT}/bench/lib/lightdrv.sp"',
        f'.include "{ROOT}/bench/lib/core_nodeset.sp"',
        f'.include "{ROOT}/bench/model.sp"',
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        "set wr_singlescale",
        # where newton fails the transient operating point takes over; 200 us settles the slow corner
        "optran 1 1 1 1u 200u 0",
    ]
    for name, light, load in CASES:
        lines += [
            f"alterparam lightrange = {light}",
            f"alterparam rload = {load:g}",
            "reset",
            "op",
            "let output = v(vout)",
            "let lighth = v(xldo.light_h)",
            "let rail = v(vrect)",
            f'echo "vout_{name} = $&output"',
            "if abs(output - 1) > 0.05",
            f'  echo "error: case {name} is out of regulation, vout = $&output"',
            "  quit 1",
            "end",
            f"if lighth {'<' if light else '>'} {0.7 if light else 0.3} * rail",
            f'  echo "error: case {name} is not in the {"light" if light else "heavy"} range"',
            "  quit 1",
            "end",
            f"wrnodev state_{name}.txt",
        ]
        if name in HEAVY:
            start, stop, points = REJECTION_SWEEP
            lines += [
                f"ac dec {points} {start:g} {stop:g}",
                "let ratio = v(vout) / v(vrect)",
                f"wrdata rejection_{name}.txt ratio",
            ]
            start, stop, points = NOISE_SWEEP
            lines += [
                f"noise v(vout) vdd dec {points} {start:g} {stop:g}",
                "setplot previous",
                f"wrdata noise_{name}.txt onoise_spectrum",
            ]
        lines.append("destroy all")
    return "\n".join(lines + ["quit 0", ".endc", ".end"]) + "\n"


def read_levels(path):
    return spicerun.node_voltages(path, BenchError)


def node_levels(chosen, state, name):
    levels = {"vss": 0.0}
    for part in chosen:
        for node in part.terminals:
            if node == "vss" or node in levels:
                continue
            where = probe(node, part.level)
            if where not in state:
                raise BenchError(f"{name}: no operating-point voltage of {where} ({part.name} {node})")
            levels[node] = state[where]
    return levels


def device_deck(chosen, levels, state):
    """Every element of the model alone, each terminal on a source at its operating level."""
    lines = [
        "model: the elements of the regulator model at their operating points",
        f'.include "{os.environ["SIGNOFF_HEADER"]}"',
        f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
        ".param " + " ".join(f"drive{terminal}=0" for terminal in range(DRIVES)),
    ]
    for index, part in enumerate(chosen):
        if part.kind == "resistor":
            continue
        nodes = [f"e{index}t{terminal}" for terminal in range(len(part.terminals))]
        for terminal, (node, net) in enumerate(zip(nodes, part.terminals)):
            lines.append(f"v{index}t{terminal} {node} 0 dc {levels[net]:.9g} ac {{drive{terminal}}}")
        lines.append(f"x{index} {' '.join(nodes)} {part.kind} {part.parameters}")

        # a block starts from the regulator's own state, so its start-up leg finds the same one
        if part.kind in BLOCKS:
            inside = BLOCKS[part.kind] + "."
            lines += [f".nodeset v(x{index}.{node[len(inside):]})={value:.9g}"
                      for node, value in state.items() if node.startswith(inside)]
    lines += [".control", "set num_threads=1", "set filetype=ascii", "op"]
    for index, part in enumerate(chosen):
        if part.kind.startswith("sg13_"):
            for key in ("ids", "sid", "sfl", "fknee"):
                lines += [f"let value = @n.x{index}.n{part.kind}[{key}]",
                          f'echo "device {index} {key} = $&value"']
    for terminal in range(DRIVES):
        lines += [
            *(f"alterparam drive{other} = {int(other == terminal)}" for other in range(DRIVES)),
            "reset",
            f"ac lin 1 {TEST_FREQUENCY:g} {TEST_FREQUENCY:g}",
            f"write drive{terminal}.raw",
            "destroy all",
        ]
    return "\n".join(lines + ["quit 0", ".endc", ".end"]) + "\n"


def read_raw(path):
    """Branch currents of an ascii raw file with one complex point."""
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    text = path.read_text()
    head, _, values = text.partition("Values:")
    names = re.findall(r"(?m)^\s*(\d+)\s+(\S+)\s+\S+", head.partition("\nVariables:")[2])
    numbers = values.split()
    if not names or len(numbers) != len(names) + 1:
        raise BenchError(f"{path}: unexpected layout")
    currents = {}
    for (position, name), text_value in zip(names, numbers[1:]):
        real, _, imaginary = text_value.partition(",")
        try:
            currents[name.lower()] = complex(float(real), float(imaginary or 0))
        except ValueError:
            raise BenchError(f"{path}: {name} is not a number: {text_value!r}") from None
    return currents


def element_records(folder, chosen, levels, output, load, sets):
    operating = {}
    for index, key, value in re.findall(r"(?m)^device (\d+) (\w+) = (\S+)$", output):
        try:
            operating[(int(index), key)] = float(value)
        except ValueError:
            raise BenchError(f"device deck: {chosen[int(index)].name} {key} is not a number: {value!r}") from None
    drives = [read_raw(folder / f"drive{terminal}.raw") for terminal in range(DRIVES)]
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    omega = 2 * math.pi * TEST_FREQUENCY
    records = {}
    for index, part in enumerate(chosen):
        size = len(part.terminals)
        if part.kind == "resistor":
            resistance = load if part.name == "RLOAD" else spice_number(part.parameters, part.name)
            g = [[1 / resistance, -1 / resistance], [-1 / resistance, 1 / resistance]]
            c = [[0.0, 0.0], [0.0, 0.0]]
        else:
            y = np.zeros((size, size), dtype=complex)
            for column in range(size):
                for row in range(size):
                    branch = f"i(v{index}t{row})"
                    if branch not in drives[column]:
                        raise BenchError(f"device deck: no current of {part.name} terminal {row}")
                    y[row, column] = -drives[column][branch]
            g = y.real.tolist()
            c = (y.imag / omega).tolist()
        record = {"g": g, "c": c, "white": 0.0, "flicker": 0.0, "exponent": 1.0, "current": 0.0}
        if part.kind.startswith("sg13_"):
            values = {}
            for key in ("ids", "sid", "sfl", "fknee"):
                if (index, key) not in operating:
                    raise BenchError(f"device deck: no {key} of {part.name}")
                values[key] = operating[(index, key)]
            record["current"] = values["ids"]
            record["white"] = values["sid"]
            record["flicker"] = values["sfl"]
            if values["sfl"] > 0 and values["sid"] > 0 and values["fknee"] > 1:
                record["exponent"] = math.log(values["sfl"] / values["sid"]) / math.log(values["fknee"])
        elif part.kind in ("rppd", "rhigh", "resistor"):
            record["white"] = 4 * model.BOLTZMANN * kelvin * -g[0][1]
        record["sigma"] = sigma(part, record, levels, sets)
        records[part.name] = record
    return records


def wiring():
    """Wiring capacitance of the core's netlist between its nets (none on a schematic)."""
    path = Path(os.environ["SIGNOFF_NETLIST"])
    if not path.is_file():
        raise BenchError(f"{path}: no such netlist")
    found, inside = [], False
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = fields[1].lower() == "ldo_core"
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("c") and len(fields) >= 4:
            found.append([fields[1].lower(), fields[2].lower(), spice_number(fields[3], f"{path} {fields[0]}")])
    return found


def shunt():
    match = re.search(r"(?i)rshunt\s*=\s*(\S+)", Path(os.environ["SIGNOFF_HEADER"]).read_text())
    return 1 / spice_number(match.group(1), "rshunt") if match else 0.0


# transistor references

def transistor_rejection(path):
    data = read_columns(path, 3, 10, BenchError, "frequency, real, imaginary")
    return data[:, 0], -20 * np.log10(np.abs(data[:, 1] + 1j * data[:, 2]))


def transistor_noise(path):
    data = read_columns(path, 2, 10, BenchError, "frequency, density")
    return data[:, 0], data[:, 1]


def at_frequency(frequencies, values, point):
    return float(np.interp(math.log10(point), np.log10(frequencies), values))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        chosen = schematic_parts()
        sets = mismatch(kit_folder())
        output = simulate(folder, "regulator", regulator_deck())
        cases = {}
        operating_outputs = {}
        for name, light, load in CASES:
            state = read_levels(folder / f"state_{name}.txt")
            operating_outputs[name] = state["vout"] if "vout" in state else None
            levels = node_levels(chosen, state, name)
            device_output = simulate(folder, f"devices_{name}", device_deck(chosen, levels, state))
            records = element_records(folder, chosen, levels, device_output, load, sets)
            cases[name] = {"levels": levels, "rail": state["vrect"], "shunt": shunt(),
                           "elements": records, "wiring": wiring()}
        parameters = folder / "parameters.json"
        parameters.write_text(json.dumps({"corner": os.environ.get("SIGNOFF_CORNER", ""), "cases": cases}, indent=1))
        figures(folder, model.load(parameters), operating_outputs)
    except (BenchError, model.ModelError, loopgain.LoopError, np.linalg.LinAlgError) as error:
        print(f"error: {error}")
        return 1
    return 0


def figures(folder, cases, operating_outputs):
    worst_rejection, worst_error, worst_noise, worst_noise_transistors = math.inf, 0.0, 0.0, 0.0
    for name in HEAVY:
        case = cases[name]
        frequencies, transistors = transistor_rejection(folder / f"rejection_{name}.txt")
        modelled = model.rejection_db(case, frequencies)
        at_model = float(model.rejection_db(case, [ROW_FREQUENCY])[0])
        at_transistors = at_frequency(frequencies, transistors, ROW_FREQUENCY)
        error = at_model - at_transistors
        print(f"rejection_100k_db_{name} = {at_model:.3f}")
        print(f"rejection_100k_db_{name}_transistors = {at_transistors:.3f}")
        print(f"rejection_err_db_{name} = {error:.3f}")
        print(f"rejection_err_max_db_{name} = {float(np.max(np.abs(modelled - transistors))):.3f}")
        np.savetxt(folder / f"rejection_model_{name}.txt", np.column_stack([frequencies, modelled, transistors]),
                   header="frequency_hz model_db transistors_db")
        worst_rejection = min(worst_rejection, at_model)
        worst_error = max(worst_error, abs(error))

        frequencies, density = transistor_noise(folder / f"noise_{name}.txt")
        modelled = model.noise_density(case, frequencies)
        rms_model = model.noise_rms(frequencies, modelled) * 1e6
        rms_transistors = model.noise_rms(frequencies, density) * 1e6
        print(f"vn_rms_uv_{name} = {rms_model:.2f}")
        print(f"vn_rms_uv_{name}_transistors = {rms_transistors:.2f}")
        np.savetxt(folder / f"noise_model_{name}.txt", np.column_stack([frequencies, modelled, density]),
                   header="frequency_hz model_v_rthz transistors_v_rthz")
        worst_noise = max(worst_noise, rms_model)
        worst_noise_transistors = max(worst_noise_transistors, rms_transistors)

    for range_name, names in RANGES:
        lowest, highest = math.inf, -math.inf
        for name in names:
            case = cases[name]
            level = model.output_level(case)
            spread = model.mismatch_sigma(case)
            print(f"vout_{name}_v = {level:.5f}")
            print(f"vout_{name}_v_transistors = {operating_outputs[name]:.5f}")
            print(f"sigma_mv_{name} = {spread * 1e3:.3f}")
            print(f"line_mv_per_v_{name} = {model.line_regulation(case) * 1e3:.4f}")
            print(f"zout_ohm_{name} = {-model.output_impedance(case):.4f}")
            margins = model.loop_margins(case)
            print(f"pm_deg_{name} = {margins.pm_deg:.2f}")
            print(f"gm_db_{name} = {margins.gm_db:.2f}")
            lowest = min(lowest, level - 3 * spread)
            highest = max(highest, level + 3 * spread)
        print(f"vout_min_{range_name} = {lowest:.5f}")
        print(f"vout_max_{range_name} = {highest:.5f}")

    print(f"psrr_100k_db = {worst_rejection:.3f}")
    print(f"psrr_err_db = {worst_error:.3f}")
    print(f"vn_rms_uv = {worst_noise:.2f}")
    print(f"vn_rms_uv_transistors = {worst_noise_transistors:.2f}")


if __name__ == "__main__":
    sys.exit(main())
