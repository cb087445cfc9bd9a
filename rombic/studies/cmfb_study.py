"""The CMFB study: both sensors at every corner of the specification, and the swing under mismatch at ss_hot.

Every figure comes from `signoff sim` on a variant of the OTA netlist under build/study/. The core variant
holds the output common mode with an ideal servo in place of the sense network; it exists only here, to give
the differential gain without any sensor.
"""

import argparse
import re
import statistics
import subprocess
import sys
from pathlib import Path

from rombic import ngspice
from rombic.blocks import ota as block
from rombic.sizing import ota as sizing_code
from rombic.sizing.sweeps import corners

STUDY = Path("build/study")
CONFIG = "signoff/ota.toml"
SENSORS = ("pairs", "resistors")
MISMATCH_CORNER = "ss_hot"
MISMATCH_SAMPLES = 40
SUPPLY_CORNERS = ("tt_cold", "tt_room", "tt_hot")

# edges of the output_range row's 1 V, each output a quarter of it from the common mode
RANGE_VPP = 1.0
GAIN_FLOOR_DB = 54

# res_xhigh_po_0p35 strips at the resistor-to-resistor spacing of Magic's rules (0.21 um), and MIM bridges
# with the capm spacing of the MIM arrays around them, both in um
STRIP_PITCH = 0.35 + 0.21
BRIDGE_SPACING = 1.48

# both sensors use the same error amplifier: two sense pairs, their load and their tails
SENSE_CELLS = ("sense", "sense", "sense_load", "sense_tails")

# The core variant's ideal servo raises CMC with the output common mode at a slope of 1200. It is bounded
# to 0.4 to 1.6 V, because an unbounded one let the operating point settle with CMC hundreds of volts
# under ground and the outputs at 0.33 V.
CORE_SERVO = "BCMFB CMC VSS V = 1.0 + 0.6 * tanh(2000 * ((V(OUTP) + V(OUTN)) / 2 - V(VCM)))"


# The resistive sensor's budget: the boosted candidate's worst-corner gain with the sensor's load, and a
# common-mode phase margin that leaves 10 degrees over our own row for the legs and wiring of the layout
GAIN_BUDGET_DB = sizing_code.GAIN_BUDGET_DB["boosted"]
CM_PM_BUDGET_DEG = 55.0

# the bridge scan: resistors of 6, 9 and 12 legs (5.0, 7.5 and 10.0 MOhm) against these bridge sides in um
SCAN_LEGS = (6, 9, 12)
SCAN_SIDES = (1.5, 2.0, 2.5, 3.0)

# what the benches print when they void a run for a false operating point, and the key of such a run
FALSE_POINT = "false operating point"
VOID = "void"


class StudyError(RuntimeError):
    pass


# netlist variants

def sizing_text(sensor, tail_ratio=1, sizing=block.SIZING):
    """The committed sizing file with another sensor and the tail mirror's ratio multiplied."""
    text = Path(sizing).read_text()
    text, count = re.subn(r'^sensor = "\w+"$', f'sensor = "{sensor}"', text, flags=re.MULTILINE)
    if count != 1:
        raise StudyError(f"{sizing} has no single sensor line")
    if tail_ratio != 1:
        pattern = r"(\[cell\.tail\][^\[]*?\nratio = )(\d+)"
        match = re.search(pattern, text)
        if not match:
            raise StudyError(f"{sizing} has no ratio in [cell.tail]")
        text = text[:match.start(2)] + str(int(match.group(2)) * tail_ratio) + text[match.end(2):]
    return text


def scan_text(legs, side, sizing=block.SIZING):
    """The committed sizing file with the resistors in legs of the sizing's leg length and bridges of side um."""
    text = Path(sizing).read_text()
    network = (f"length = {legs * sizing_code.SENSE_LEG:.1f}\nlegs = {legs}\nbridge_side = {side:.2f}")
    text, count = re.subn(r"^length = \S+\nlegs = \d+\nbridge_side = \S+$", network, text, flags=re.MULTILINE)
    if count != 1:
        raise StudyError(f"{sizing} has no single [sensor_network] of length, legs and bridge_side")
    return text


def core_netlist(pairs_netlist):
    """The pairs netlist with its CMFB tile taken out and CMC held by an ideal servo."""
    lines = pairs_netlist.splitlines()
    sense = [index for index, line in enumerate(lines) if re.match(r"X\S+ .* ota_cmfb$", line)]
    if len(sense) != 1:
        raise StudyError(f"the pairs netlist holds {len(sense)} CMFB tiles, not 1")
    lines[sense[0]] = CORE_SERVO
    return "\n".join(lines) + "\n"


def write_variant(name, sizing_source):
    STUDY.mkdir(parents=True, exist_ok=True)
    sizing = STUDY / f"sizing-{name}.toml"
    sizing.write_text(sizing_source)
    path = STUDY / f"ota-{name}.spice"
    path.write_text(block.netlist(sizing))
    return path


def write_netlists():
    paths = {}
    for sensor in SENSORS:
        paths[sensor] = write_variant(sensor, sizing_text(sensor))
        paths[f"{sensor}-doubled"] = write_variant(f"{sensor}-doubled", sizing_text(sensor, tail_ratio=2))
    paths["core"] = STUDY / "ota-core.spice"
    paths["core"].write_text(core_netlist(paths["pairs"].read_text()))
    return paths


# runs

def simulate(netlist, benches, out, *options):
    command = ["signoff", "sim", CONFIG, *benches, "--schematic", "-D", f"netlist={netlist}", "--out", str(out),
               *options]
    result = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (Path(out).parent / f"{Path(out).name}.txt").write_text(result.stdout + result.stderr)
    # a missed row exits 1 and is a result here; every figure is still read from the run logs
    if result.returncode not in (0, 1):
        raise StudyError(f"{' '.join(command)} exited {result.returncode}")
    return Path(out)


def figures(out, bench, names, samples=False, voids=False):
    """Figures of every run of a bench under a signoff sim folder: {run folder name: {figure: value}}.

    With voids, a run that the bench voided for a false operating point, and for nothing else, is kept as
    {VOID: its first message} in place of its figures.
    """
    folders = sorted((Path(out) / "spec" / bench).glob("*"))
    found = {}
    for folder in folders:
        if ("_sample_" in folder.name) != samples:
            continue
        log = folder / "run.log"
        if not log.is_file():
            raise StudyError(f"{folder} has no run.log")
        text = log.read_text()
        errors = ngspice.error_lines(text)
        if voids and errors and all(FALSE_POINT in line for line in errors):
            found[folder.name] = {VOID: errors[0].strip()}
            continue
        if errors:
            raise StudyError(f"{log}: {errors[0].strip()}")
        values = {}
        for name in names:
            printed = ngspice.figures(text, name)
            if len(printed) != 1:
                raise StudyError(f"{log} printed {name} {len(printed)} times")
            values[name] = printed[0]
        found[folder.name] = values
    if not found:
        raise StudyError(f"no {'mismatch ' if samples else ''}run of {bench} under {out}")
    return found


def by_corner(runs, names=None):
    """Run folders named CORNER or CORNER_PARAMETER_VALUE, keyed by the specification's corner alone."""
    names = names or [corner.name for corner in corners()]
    keyed = {}
    for folder, values in runs.items():
        found = [name for name in names if folder == name or folder.startswith(f"{name}_")]
        if len(found) != 1:
            raise StudyError(f"run folder {folder} names {len(found)} corners of the specification")
        if found[0] in keyed:
            raise StudyError(f"two runs at {found[0]}")
        keyed[found[0]] = values
    return keyed


def spread(values):
    """Least, mean, standard deviation and greatest of a list of figures."""
    if len(values) < 2:
        raise StudyError(f"a spread needs two samples or more, not {len(values)}")
    return min(values), statistics.fmean(values), statistics.stdev(values), max(values)


# area

def sense_area(sensor, sizing=block.SIZING):
    """Drawn area of the sense network in um2: its primitive cells' boxes, plus strips and bridges."""
    data = block.load(sizing)
    total = 0.0
    for name in SENSE_CELLS:
        module, values = block.parameters(data["cell"][name])
        box = module.build(f"ota_{name}", values).cell.bbox()
        total += box.width * box.height / 1e6
    if sensor not in SENSORS:
        raise StudyError(f"no sensor {sensor!r}; the study knows {', '.join(SENSORS)}")
    if sensor == "resistors":
        network = data["sensor_network"]
        total += 2 * network["length"] * STRIP_PITCH + 2 * (network["bridge_side"] + BRIDGE_SPACING) ** 2
    return total


# the study

def run(jobs):
    paths = write_netlists()
    results = {}
    for sensor in SENSORS:
        out = simulate(paths[sensor], ["ac", "cmfb", "swing"], STUDY / f"sim-{sensor}", "-j", str(jobs))
        results[sensor] = {
            "ac": by_corner(figures(out, "ac", ["dc_gain_db"], voids=True)),
            "cmfb": by_corner(figures(out, "cmfb", ["cm_phase_margin_deg", "cm_ugf_mhz", "cm_dc_gain_db",
                                                    "cm_gain_low_edge_db", "cm_gain_high_edge_db"], voids=True)),
            "swing": by_corner(figures(out, "swing", ["range_vpp", "cm_low_edge_v", "cm_high_edge_v"], voids=True)),
        }
        doubled = simulate(paths[f"{sensor}-doubled"], ["supply"], STUDY / f"sim-{sensor}-doubled",
                           "--corner", ",".join(SUPPLY_CORNERS), "-j", str(jobs))
        results[sensor]["doubled"] = by_corner(figures(doubled, "supply", ["current_ua"], voids=True))
        mismatch = simulate(paths[sensor], ["swing"], STUDY / f"mismatch-{sensor}", "--corner", MISMATCH_CORNER,
                            "--samples", str(MISMATCH_SAMPLES), "--at", f"gain_floor_db={GAIN_FLOOR_DB}",
                            "-j", str(jobs))
        samples = figures(mismatch, "swing", ["range_vpp", "cm_low_edge_v", "cm_high_edge_v"], samples=True,
                          voids=True)
        if len(samples) != MISMATCH_SAMPLES:
            raise StudyError(f"{len(samples)} mismatch samples of {sensor} came back, not {MISMATCH_SAMPLES}")
        results[sensor]["mismatch"] = list(samples.values())
        results[sensor]["area"] = sense_area(sensor)
    core = simulate(paths["core"], ["ac"], STUDY / "sim-core", "-j", str(jobs))
    results["core"] = by_corner(figures(core, "ac", ["dc_gain_db"], voids=True))
    results["scan"] = run_scan(jobs)
    return results


def run_scan(jobs):
    """The cmfb bench at every corner for each resistance and bridge side of the scan, {(legs, side): runs}."""
    found = {}
    for legs in SCAN_LEGS:
        for side in SCAN_SIDES:
            name = f"scan-{legs}-legs-{side:g}-um"
            out = simulate(write_variant(name, scan_text(legs, side)), ["cmfb"], STUDY / f"sim-{name}", "-j", str(jobs))
            found[legs, side] = by_corner(figures(out, "cmfb", ["cm_phase_margin_deg"], voids=True))
    return found


def shown(values, *names, digits=1, between=" / "):
    """The named figures of one run, formatted, or "void" for a run voided for a false operating point."""
    if VOID in values:
        return VOID
    return between.join(f"{values[name]:.{digits}f}" for name in names)


def corner_rows(results):
    lines = ["| Corner | Sensor | Gain (dB) | Gain without sensor (dB) | CM PM (deg) | CM UGF (MHz) "
             "| CM loop gain, centre / low edge / high edge (dB) | Range (Vpp) | CM at edges (V) |",
             "|---|---|---|---|---|---|---|---|---|"]
    order = [corner.name for corner in corners() if corner.name in results["core"]]
    for corner in order:
        for sensor in SENSORS:
            found = results[sensor]
            cmfb, swing = found["cmfb"][corner], found["swing"][corner]
            lines.append(
                f"| {corner} | {sensor} | {shown(found['ac'][corner], 'dc_gain_db', digits=2)} "
                f"| {shown(results['core'][corner], 'dc_gain_db', digits=2)} "
                f"| {shown(cmfb, 'cm_phase_margin_deg')} | {shown(cmfb, 'cm_ugf_mhz')} "
                f"| {shown(cmfb, 'cm_dc_gain_db', 'cm_gain_low_edge_db', 'cm_gain_high_edge_db')} "
                f"| {shown(swing, 'range_vpp', digits=3)} "
                f"| {shown(swing, 'cm_low_edge_v', 'cm_high_edge_v', digits=3, between=', ')} |")
    return lines


def mismatch_rows(results):
    """The spread of each figure over the samples that gave one, void where fewer than two did; the voided
    samples are counted in the summary."""
    lines = ["| Sensor | Figure | Least | Mean | Sigma | Greatest |", "|---|---|---|---|---|---|"]
    for sensor in SENSORS:
        samples = [sample for sample in results[sensor]["mismatch"] if VOID not in sample]
        for name in ("range_vpp", "cm_low_edge_v", "cm_high_edge_v"):
            if len(samples) < 2:
                lines.append(f"| {sensor} | {name} | {VOID} | {VOID} | {VOID} | {VOID} |")
                continue
            least, mean, sigma, greatest = spread([sample[name] for sample in samples])
            lines.append(f"| {sensor} | {name} | {least:.3f} | {mean:.3f} | {sigma:.4f} | {greatest:.3f} |")
    return lines


def summary_rows(results):
    lines = ["| Sensor | Sense network area (um2) | Supply at 1.8 V, tail ratio doubled, tt cold / room / hot (uA) "
             "| Mismatch samples under 1 Vpp |", "|---|---|---|---|"]
    for sensor in SENSORS:
        found = results[sensor]
        doubled = " / ".join(shown(found["doubled"][corner], "current_ua") for corner in SUPPLY_CORNERS)
        samples = found["mismatch"]
        void = sum(1 for sample in samples if VOID in sample)
        short = sum(1 for sample in samples if VOID not in sample and sample["range_vpp"] < RANGE_VPP)
        voided = f", and {void} void" if void else ""
        lines.append(f"| {sensor} | {found['area']:.0f} | {doubled} | {short} of {len(samples)}{voided} |")
    return lines


def least(runs, name):
    """The corner with the least figure over the runs that gave one, and the number of void runs."""
    given = {corner: values[name] for corner, values in runs.items() if VOID not in values}
    if not given:
        return None, len(runs)
    corner = min(given, key=given.get)
    return (corner, given[corner]), len(runs) - len(given)


def budget_rows(results):
    """The resistive sensor against its budget: a void run at any corner misses it."""
    lines = ["| Sensor | Worst gain (dB) | Worst CM PM (deg) | Budget | Verdict |", "|---|---|---|---|---|"]
    for sensor in SENSORS:
        gain, gain_voids = least(results[sensor]["ac"], "dc_gain_db")
        margin, margin_voids = least(results[sensor]["cmfb"], "cm_phase_margin_deg")
        meets = (gain and margin and not gain_voids and not margin_voids and gain[1] >= GAIN_BUDGET_DB
                 and margin[1] >= CM_PM_BUDGET_DEG)
        shown_gain = f"{gain[1]:.2f} ({gain[0]})" if gain else VOID
        shown_margin = f"{margin[1]:.1f} ({margin[0]})" if margin else VOID
        voids = gain_voids + margin_voids
        lines.append(f"| {sensor} | {shown_gain} | {shown_margin}{f', {voids} void' if voids else ''} "
                     f"| {GAIN_BUDGET_DB:g} dB, {CM_PM_BUDGET_DEG:g} deg | {'meets' if meets else 'misses'} |")
    return lines


def scan_rows(results):
    """The worst-corner CM phase margin of each resistance and bridge side of the scan."""
    lines = ["| Resistors | " + " | ".join(f"{side:g} um bridges" for side in SCAN_SIDES) + " |",
             "|---|" + "---|" * len(SCAN_SIDES)]
    for legs in SCAN_LEGS:
        ohms = legs * sizing_code.SENSE_LEG * sizing_code.SENSE_OHMS_PER_UM / 1e6
        cells = []
        for side in SCAN_SIDES:
            margin, voids = least(results["scan"][legs, side], "cm_phase_margin_deg")
            text = f"{margin[1]:.1f} ({margin[0]})" if margin else VOID
            cells.append(text + (f", {voids} void" if voids else ""))
        lines.append(f"| {legs} legs, {ohms:.2f} MOhm | " + " | ".join(cells) + " |")
    return lines


def void_lines(results):
    """Every run of the study that was voided for a false operating point, with its message."""
    lines = []
    for sensor in SENSORS:
        found = results[sensor]
        for bench in ("ac", "cmfb", "swing", "doubled"):
            lines += [f"- {sensor}, {bench} at {corner}: {values[VOID]}"
                      for corner, values in found[bench].items() if VOID in values]
        lines += [f"- {sensor}, mismatch sample {index}: {sample[VOID]}"
                  for index, sample in enumerate(found["mismatch"], start=1) if VOID in sample]
    lines += [f"- core, ac at {corner}: {values[VOID]}" for corner, values in results["core"].items() if VOID in values]
    for (legs, side), runs in results.get("scan", {}).items():
        lines += [f"- scan, {legs} legs with {side:g} um bridges, cmfb at {corner}: {values[VOID]}"
                  for corner, values in runs.items() if VOID in values]
    return lines


def check_corners(results):
    """Every sensor's runs at the core run's corners, and the doubled tail at the typical ones."""
    wanted = set(results["core"])
    for sensor in SENSORS:
        for bench in ("ac", "cmfb", "swing"):
            if set(results[sensor][bench]) != wanted:
                raise StudyError(f"{sensor} {bench} ran at {sorted(results[sensor][bench])}, not {sorted(wanted)}")
        if set(results[sensor]["doubled"]) != set(SUPPLY_CORNERS):
            raise StudyError(f"{sensor} doubled tail ran at {sorted(results[sensor]['doubled'])}")
    scanned = results.get("scan", {})
    if set(scanned) != {(legs, side) for legs in SCAN_LEGS for side in SCAN_SIDES}:
        raise StudyError(f"the bridge scan holds {sorted(scanned)}, not every resistance and side")
    for key, runs in scanned.items():
        if set(runs) != wanted:
            raise StudyError(f"the bridge scan at {key} ran at {sorted(runs)}, not {sorted(wanted)}")


def report(results):
    check_corners(results)
    voids = void_lines(results)
    tail = ["", "Runs voided for a false operating point:", *voids] if voids else []
    return "\n".join(corner_rows(results) + [""] + summary_rows(results) + [""] + budget_rows(results) + [""]
                     + mismatch_rows(results) + [""] + scan_rows(results) + tail) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("-j", "--jobs", type=int, default=2)
    options = parser.parse_args(argv)
    try:
        text = report(run(options.jobs))
    except (StudyError, ngspice.SimulationError, block.SizingFileError) as error:
        print(f"cmfb study failed: {error}", file=sys.stderr)
        return 1
    (STUDY / "cmfb.md").write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
