#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model.py    block runs, model fit, and model against transistors
# ------------------------------------------------------------------------------
"""Figures go to stdout as 'name = value', each named model_ (from the
fitted model) or tran_ (read from a transistor run). The 32-code comparison
goes to model_codes.csv in the bench's folder.

--tables grid fits the core's and loop's tables over -20 to 85 C at the three
supplies and their mismatch from 20 seeded draws, and writes the parameters
to model_params.json, as the trim-yield sweep needs them. --tables point fits
those tables at the bench's own temperature and supply alone, which is the
grid point that the comparison reads in either mode, and draws no seeds: the
comparison with the transistors is the same, with 23 operating points of the
whole regulator fewer and no mismatch run. The PNP unit, the resistor unit,
the divider and the ladder are fitted over their whole range in both."""

import argparse
import dataclasses
import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from prompt_rail import model  # noqa: E402
from prompt_rail.ngspice import (Runner, SpiceError, columns, deck_head,  # noqa: E402
                                 figures, regulator_deck, set_code, trim_pins)
from prompt_rail.noise import NoiseError, read_totals  # noqa: E402

# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------
LOAD_A      = 1e-3
TRIM_TEMP_C = 27.0
TRIM_VIN_V  = 1.8
SUPPLIES_V  = (1.62, 1.8, 1.98)
TEMPS_C     = (-20.0, 85.0, 15.0)        # start, stop, step of .dc temp; its tables
                                         # read within 0.06 mV of a 5 C grid's
REPORT_TEMP_C = 25.0                     # a grid point for block figures
PNP_UA      = (0.125, 0.25, 0.5, 1.0, 2.0, 4.0)   # a Q2 unit to twice Q1
UNIT_UA     = 5.0                        # about the output leg's current
LADDER_UA   = 5.0                        # the output leg's current
LADDER_TOP  = 0.8                        # r3_top near its level
SEEDS       = 20                         # draws in the mismatch run
NOISE_HZ    = (10.0, 100e3, 10e6)         # low edge, the two band tops
NOISE_POINTS = 20                        # a decade
REGULATOR_PARTS = 4                      # decks that share the 32 codes
AT_ONCE     = 4                          # ngspice runs at a time, one thread each;
                                         # about 0.36 GB each, so eight benches at
                                         # once stay within memory

# Unit counts of the schematic (design/bgr_core.spice, design/vref_trim.spice):
# R1 13 units, R2a and R2b 130 each, R3 main 79 6/7, a ladder step four units
# in parallel, Q2 eight PNP units
DESIGN = model.Design(r1_units=13.0, r2_units=130.0, r3_units=79.0 + 6.0 / 7.0,
                      q2_units=8.0, step_units=0.25)

SEL = " ".join(f"sel{index}" for index in range(32))

# Reference at code 16 without rail_ctrl, its tap named {tap}{n}
REFERENCE = """\
ren_a{n}  vin en_a{n} 1k
ren_n{n}  0   en_n{n} 1k
xbgr{n}   vin 0 en_a{n} en_n{n} gate{n} gate{n} i_out{n} r3_top{n} ibias{n} bgr_core
xtrim{n}  i_out{n} r3_top{n} {tap}{n} vin vref_trim16
"""

LOOP = """\
xloop{n}  vin 0 en_a{n} en_n{n} vref{n} ibias{n} vout{n} fb{n} fb{n} ldo_loop
"""

# The noise bench's load: the domain and 1 mA in 1.2 kohm
DOMAIN = """\
xload   vout 0 domain_load
rdomain vout 0 1.2k
"""

# Core and its next stage, 1 mA from a current source
CORE = REFERENCE + LOOP + """\
iload{n}  vout{n} 0 {load}
"""


def core():
    return CORE.format(n="", tap="vref", load=LOAD_A)


BLOCKS = """\
vsupply vin 0 {vin}

* PNP units over the emitter currents of Q1 and a Q2 unit
{pnp_units}

* Core resistor unit
xunit  unit 0 0 sky130_fd_pr__res_high_po w=1.41 l=8
iunit  0 unit {unit_ua}u

* Divider from a held output
vdiv   div_out 0 1.2
xdiv   div_out div_fb 0 fb_divider

* Core with the loop as its load
{core}
.control
set num_threads=1
{commands}
.endc

.end
"""

# Tap ladder from the output leg's current onto a held r3_top
LADDER = """\
vsupply vin      0 {vin}
vpins   hi_drive 0 {vin}
rctl_en hi_drive ctl_en 1k
{trim_pins}
xctrl  ctl_en trim0 trim1 trim2 trim3 trim4 ctl_en_a ctl_en_n {sel} vin 0 rail_ctrl
ilad   0 lad_top {ladder_ua}u
vlad   lad_bottom 0 {ladder_top}
xlad   lad_top lad_bottom {sel} lad_vref 0 vin vref_trim

.control
set num_threads=1
{commands}
.endc

.end
"""

# Reference in place, loaded by the loop as in the regulator at code 16
NOISE_REFERENCE = """\
vsupply vin 0 dc {vin} ac 1
""" + REFERENCE + LOOP + DOMAIN + """
.control
set num_threads=1
option temp={temp}
op
noise v(vref) vsupply dec {points} {low} {high} 1
print all > reference_10m.txt
setplot noise1
wrdata reference_density.txt onoise_spectrum
noise v(vref) vsupply dec {points} {low} {middle} 1
print all > reference_100k.txt
.endc

.end
"""

# Loop from a quiet reference source, the core supplying its bias
NOISE_LOOP = """\
vsupply vin 0 {vin}
vquiet  vref 0 dc {level} ac 1
""" + REFERENCE + LOOP + DOMAIN + """
.control
set num_threads=1
option temp={temp}
op
ac dec {points} {low} {high}
wrdata loop_transfer.txt vm(vout)
noise v(vout) vquiet dec {points} {low} {high} 1
print all > loop_10m.txt
setplot noise1
wrdata loop_density.txt onoise_spectrum
noise v(vout) vquiet dec {points} {low} {middle} 1
print all > loop_100k.txt
.endc

.end
"""


def pnp_units():
    return "\n".join(f"xq{index} 0 0 emitter{index} sky130_fd_pr__pnp_05v5_W3p40L3p40\n"
                     f"ie{index} 0 emitter{index} {current}u"
                     for index, current in enumerate(PNP_UA))


def sweep_points():
    start, stop, step = TEMPS_C
    return np.arange(start, stop + step / 2, step)


# ------------------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------------------

PNP_VECTORS = [f"v(emitter{index})" for index in range(len(PNP_UA))]
UNIT_VECTORS = PNP_VECTORS + ["v(unit)", "v(div_fb)"]
BLOCK_VECTORS = UNIT_VECTORS + ["v(xbgr.node_a)", "v(xbgr.node_b)", "v(xbgr.node_q2)",
                                "v(r3_top)", "v(vref)", "v(fb)", "v(vout)"]


def ladder_deck(runner, root):
    commands = [f"option temp={TRIM_TEMP_C}"]
    for code in range(model.CODES):
        commands += [set_code(code, TRIM_VIN_V), "op",
                     "let ladder = v(lad_vref) - v(lad_bottom)",
                     f'echo "ladder_{code} = $&ladder"']
    text = deck_head(runner, root, "model ladder deck")
    text += LADDER.format(vin=TRIM_VIN_V, trim_pins=trim_pins(), sel=SEL, ladder_ua=LADDER_UA,
                          ladder_top=LADDER_TOP, commands="\n".join(commands))
    return "ladder", text


def read_ladder(output):
    values = figures(output, [f"ladder_{code}" for code in range(model.CODES)])
    return np.array([values[f"ladder_{code}"] for code in range(model.CODES)])


def blocks_deck(runner, root, grid):
    """The units and the divider over temperature, and on the grid the core
    and loop with them at each supply; at a point only the units, at the trim
    supply."""
    commands = []
    start, stop, step = TEMPS_C
    supplies = SUPPLIES_V if grid else (TRIM_VIN_V,)
    vectors = BLOCK_VECTORS if grid else UNIT_VECTORS
    for index, vin in enumerate(supplies):
        commands += [f"alter vsupply dc={vin}",
                     f"dc temp {start} {stop} {step}",
                     f"wrdata blocks_{index}.txt " + " ".join(vectors)]
    text = deck_head(runner, root, "model blocks deck")
    text += BLOCKS.format(
        vin=TRIM_VIN_V, pnp_units=pnp_units(),
        unit_ua=UNIT_UA, core=core() if grid else "",
        commands="\n".join(commands))
    return "blocks", text


def read_blocks(runner, grid):
    temps = sweep_points()
    supplies = SUPPLIES_V if grid else (TRIM_VIN_V,)
    vectors = BLOCK_VECTORS if grid else UNIT_VECTORS
    sweeps = []
    for index in range(len(supplies)):
        rows = columns(runner.folder / f"blocks_{index}.txt", 2 * len(vectors),
                       rows=len(temps))
        data = np.asarray(rows)
        if np.max(np.abs(data[:, 0] - temps)) > 1e-6:
            raise SpiceError(f"blocks_{index}.txt is not on the temperature grid")
        sweeps.append({name: data[:, 2 * position + 1]
                       for position, name in enumerate(vectors)})
    return temps, sweeps


SEED_NODES = {"node_a": "xbgr.node_a", "node_b": "xbgr.node_b", "node_q2": "xbgr.node_q2",
              "r3_top": "r3_top", "vref": "vref", "fb": "fb"}


def node_readings(tag):
    """Commands that print the core's nodes, each name suffixed with tag."""
    commands = []
    for name, node in SEED_NODES.items():
        commands += [f"let {name}_{tag} = v({node})", f'echo "{name}_{tag} = $&{name}_{tag}"']
    return commands


def read_nodes(output, tags):
    """The core's nodes of each tag, as one mapping a tag."""
    values = figures(output, [f"{name}_{tag}" for tag in tags for name in SEED_NODES])
    return [{name: values[f"{name}_{tag}"] for name in SEED_NODES} for tag in tags]


def core_deck(runner, root, title, vin, commands, header=None):
    """The core and loop alone at one supply, running the commands."""
    return deck_head(runner, root, title, header=header) + \
        f"vsupply vin 0 {vin}\n{core()}\n.control\n" \
        "set num_threads=1\n" + "\n".join(commands) + "\n.endc\n\n.end\n"


def seeds_deck(runner, root):
    """The core and loop drawn again for each seed. mc_source re-reads the
    deck, so the header loses its own seed option, which would reset every
    draw to the same one."""
    header = Path(runner.header).read_text()
    if ".param MC_MM_SWITCH=0" not in header or not re.search(r"\.option seed=\d+ ", header):
        raise SpiceError("the corner's header has no MC_MM_SWITCH=0 or seed option to replace")
    header = header.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1")
    header = re.sub(r"\.option seed=\d+ ", ".option ", header)
    mismatch_header = runner.folder / "header_mismatch.spice"
    mismatch_header.write_text(header)

    commands = [f"option temp={TRIM_TEMP_C}"]
    for seed in range(1, SEEDS + 1):
        commands += [f"setseed {seed}", "mc_source", f"option temp={TRIM_TEMP_C}", "op"]
        commands += node_readings(seed)
    return "seeds", core_deck(runner, root, "model seeds deck", TRIM_VIN_V, commands,
                              header=mismatch_header)


def point_deck(runner, root, temp_c, vin):
    """The core and loop at the bench's own temperature and supply."""
    commands = [f"option temp={temp_c}", "op"] + node_readings("point")
    return "point", core_deck(runner, root, "model point deck", vin, commands)


def noise_decks(runner, root, temp_c, vin, level):
    low, middle, high = NOISE_HZ
    settings = dict(vin=vin, temp=temp_c, points=NOISE_POINTS, low=low, middle=middle,
                    high=high, level=level, n="")
    return [(tag, deck_head(runner, root, f"model {tag} deck") + body.format(tap=tap, **settings))
            for tag, body, tap in (("noise_reference", NOISE_REFERENCE, "vref"),
                                   ("noise_loop", NOISE_LOOP, "vref_core"))]


def read_noise(runner):
    low, middle, high = NOISE_HZ
    count = int(round(NOISE_POINTS * np.log10(high / low))) + 1
    spectra = {name: np.asarray(columns(runner.folder / f"{name}.txt", 2, rows=count))
               for name in ("reference_density", "loop_density", "loop_transfer")}
    freqs = spectra["loop_density"][:, 0]
    for name, data in spectra.items():
        if np.max(np.abs(data[:, 0] / freqs - 1)) > 1e-6:
            raise SpiceError(f"{name}.txt is not on the noise analysis grid")
    totals = {}
    for name in ("reference_100k", "reference_10m", "loop_100k", "loop_10m"):
        try:
            totals[name] = read_totals(runner.folder / f"{name}.txt")
        except NoiseError as error:
            raise SpiceError(str(error)) from None
    return (freqs, spectra["reference_density"][:, 1], spectra["loop_transfer"][:, 1],
            spectra["loop_density"][:, 1], totals)


def devices(netlist):
    """Kit device of every instance of bgr_core, by its name in the
    reference deck, so that extracted names (xbgr.x178) can be read."""
    found = {}
    inside = False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "bgr_core"
            continue
        if words[0].lower() == ".ends":
            inside = False
            continue
        if inside and words[0][0] in "xX":
            kit = next((index for index, word in enumerate(words)
                        if word.startswith("sky130_fd_pr__")), None)
            if kit is None:
                continue
            sizes = " ".join(word for word in words[kit + 1:] if word.split("=")[0] in ("w", "l"))
            found[f"xbgr.{words[0].lower()}"] = " ".join(
                part for part in [words[kit].replace("sky130_fd_pr__", ""), sizes, "on",
                                  *words[1:kit]] if part)
    return found


def estimate_noise(freqs, reference, transfer, loop, totals):
    """Both bands of the estimate and their five largest contributors."""
    low, middle, high = NOISE_HZ
    density = model.output_noise(freqs, reference, transfer, loop)
    result = {}
    for band, top in (("100k", middle), ("10m", high)):
        at_vout = model.band_rms(freqs, transfer * reference, low, top)
        at_vref = model.band_rms(freqs, reference, low, top)
        _, reference_parts = totals[f"reference_{band}"]
        _, loop_parts = totals[f"loop_{band}"]
        result[band] = {
            "total": model.band_rms(freqs, density, low, top),
            "reference": at_vout,
            "loop": model.band_rms(freqs, loop, low, top),
            "largest": model.largest_contributors(reference_parts, at_vout / at_vref, loop_parts),
        }
    return result


def regulator_decks(runner, root, temp_c, vin):
    """The 32 codes in REGULATOR_PARTS decks of consecutive codes."""
    size = -(-model.CODES // REGULATOR_PARTS)
    decks = []
    for part in range(REGULATOR_PARTS):
        commands = [f"option temp={temp_c}"]
        for code in range(part * size, min(model.CODES, (part + 1) * size)):
            commands += [set_code(code, vin), "op", "let reading = v(vout)",
                         f'echo "vout_{code} = $&reading"']
        decks.append((f"regulator_{part}",
                      regulator_deck(runner, "model regulator deck", root, LOAD_A, vin,
                                     "set num_threads=1\n" + "\n".join(commands))))
    return decks


def read_regulator(outputs):
    values = figures("".join(outputs), [f"vout_{code}" for code in range(model.CODES)])
    return np.array([values[f"vout_{code}"] for code in range(model.CODES)])


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def fit(ladder, temps, nominal, core_grid, seeds):
    """nominal holds the units' and the divider's sweeps at the trim supply;
    core_grid is (supplies, temperatures, one mapping of node vectors a
    supply) for the core and loop; seeds is None where no draws were run."""

    currents = np.concatenate([np.full(len(temps), ua * 1e-6) for ua in PNP_UA])
    vbes = np.concatenate([nominal[name] for name in PNP_VECTORS])
    pnp, pnp_residual = model.Pnp.fit(currents, np.tile(temps, len(PNP_UA)), vbes)

    unit, unit_residual = model.Resistor.fit(temps, nominal["v(unit)"] / (UNIT_UA * 1e-6))

    # ladder step against the unit, from a straight line through the 32 taps
    slope, intercept = np.polyfit(np.arange(model.CODES), ladder, 1)
    step_units = slope / (LADDER_UA * 1e-6) / float(unit.at(TRIM_TEMP_C))
    ladder_residual = float(np.max(np.abs(np.polyval([slope, intercept],
                                                     np.arange(model.CODES)) - ladder)))
    design = dataclasses.replace(DESIGN, step_units=float(step_units))

    gain_values = nominal["v(div_fb)"]
    gain = model.Table(vins=(TRIM_VIN_V,), temps=tuple(temps),
                       values=(tuple(1.2 / gain_values),))

    core_vins, core_temps, core_sweeps = core_grid
    tables = {name: [] for name in ("m12", "m13", "vos_a1", "vos_ea")}
    for sweep in core_sweeps:
        rows = {name: [] for name in tables}
        for index, temp in enumerate(core_temps):
            legs = model.legs_from_nodes(pnp, unit, design, temp,
                                         sweep["v(xbgr.node_a)"][index],
                                         sweep["v(xbgr.node_b)"][index],
                                         sweep["v(xbgr.node_q2)"][index],
                                         sweep["v(r3_top)"][index])
            for name in ("m12", "m13", "vos_a1"):
                rows[name].append(legs[name])
            rows["vos_ea"].append(sweep["v(fb)"][index] - sweep["v(vref)"][index])
        for name in tables:
            tables[name].append(tuple(rows[name]))
    tables = {name: model.Table(vins=tuple(core_vins), temps=tuple(core_temps),
                                values=tuple(rows))
              for name, rows in tables.items()}

    # mismatch: every instance's leg parameters about the instances' mean
    samples = []
    mismatch = model.Mismatch()
    if seeds is not None:
        for seed in seeds:
            legs = model.legs_from_nodes(pnp, unit, design, TRIM_TEMP_C, seed["node_a"],
                                         seed["node_b"], seed["node_q2"], seed["r3_top"])
            samples.append([legs["vos_a1"], legs["m12"], legs["m13"],
                            seed["fb"] - seed["vref"]])
        covariance = np.cov(np.asarray(samples), rowvar=False)
        mismatch = model.Mismatch(covariance=tuple(tuple(float(v) for v in row)
                                                   for row in covariance))

    params = model.Parameters(pnp=pnp, unit=unit, design=design, gain=gain,
                              mismatch=mismatch, **tables)
    residuals = {"pnp_fit_mv": 1e3 * pnp_residual, "unit_fit_pct": 100 * unit_residual,
                 "ladder_fit_mv": 1e3 * ladder_residual}
    return params, residuals, np.asarray(samples)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--tables", choices=("grid", "point"), required=True,
                        help="the core's tables over the whole grid with mismatch draws, "
                             "or at the bench's own point alone")
    grid = parser.parse_args().tables == "grid"
    runner = Runner()
    temp_c = float(os.environ.get("SIGNOFF_TEMP", "nan"))
    vin = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not (np.isfinite(temp_c) and np.isfinite(vin)):
        raise SpiceError("SIGNOFF_TEMP and SIGNOFF_VDD must be set")

    # the longest runs first, so that the last to start are the short ones
    extra = seeds_deck(runner, ROOT) if grid else point_deck(runner, ROOT, temp_c, vin)
    outputs = runner.run_all(regulator_decks(runner, ROOT, temp_c, vin) + [
        blocks_deck(runner, ROOT, grid), extra, ladder_deck(runner, ROOT)], AT_ONCE)
    transistors = read_regulator(outputs[:REGULATOR_PARTS])
    temps, sweeps = read_blocks(runner, grid)
    ladder = read_ladder(outputs[REGULATOR_PARTS + 2])
    nominal = sweeps[SUPPLIES_V.index(TRIM_VIN_V)] if grid else sweeps[0]
    if grid:
        seeds = read_nodes(outputs[REGULATOR_PARTS + 1], range(1, SEEDS + 1))
        core_grid = (SUPPLIES_V, temps, sweeps)
        level = model.Table(vins=SUPPLIES_V, temps=tuple(temps),
                            values=tuple(tuple(sweep["v(vref)"]) for sweep in sweeps))(vin, temp_c)
    else:
        seeds = None
        point = read_nodes(outputs[REGULATOR_PARTS + 1], ["point"])[0]
        core_grid = ((vin,), (temp_c,), [{f"v({node})": np.array([point[name]])
                                          for name, node in SEED_NODES.items()}])
        level = point["vref"]
    params, residuals, samples = fit(ladder, temps, nominal, core_grid, seeds)
    if grid:
        params.save(runner.folder / "model_params.json")

    # the quiet source stands at the reference's own level at this condition
    runner.run_all(noise_decks(runner, ROOT, temp_c, vin, level), AT_ONCE)
    noise = estimate_noise(*read_noise(runner))
    predicted = model.vout_codes(params, temp_c, vin)
    worst, code = model.worst_difference(predicted, transistors)

    with open(runner.folder / "model_codes.csv", "w") as handle:
        handle.write("code,vout_transistors_v,vout_model_v\n")
        for index in range(model.CODES):
            handle.write(f"{index},{transistors[index]:.6f},{predicted[index]:.6f}\n")

    kit_devices = devices(runner.netlist)
    for band, figures_of in noise.items():
        print(f"  noise 10 Hz to {band}: estimate {1e6 * figures_of['total']:.1f} uV rms "
              f"(reference {1e6 * figures_of['reference']:.1f}, loop "
              f"{1e6 * figures_of['loop']:.1f}), largest contributors at VOUT:", file=sys.stderr)
        for name, value in figures_of["largest"]:
            print(f"    {name:24s} {1e6 * value:8.1f} uV  {kit_devices.get(name.split()[-1], '')}",
                  file=sys.stderr)
    with open(runner.folder / "model_noise.csv", "w") as handle:
        handle.write("band,contributor,uv_rms\n")
        for band, figures_of in noise.items():
            handle.write(f"{band},total estimate,{1e6 * figures_of['total']:.2f}\n")
            for name, value in figures_of["largest"]:
                device = kit_devices.get(name.split()[-1], "")
                handle.write(f"{band},{name} {device},{1e6 * value:.2f}\n".replace(" ,", ","))

    for index in range(model.CODES):
        print(f"  code {index:2d}  transistors {transistors[index]:.5f} V  "
              f"model {predicted[index]:.5f} V", file=sys.stderr)

    at_report = int(np.argmin(np.abs(temps - REPORT_TEMP_C)))
    sigma = params.mismatch.sigma()
    report = {
        "vout_err_mv":            1e3 * worst,
        "vout_err_code":          code,
        "tran_vout_code16_v":     transistors[16],
        "model_vout_code16_v":    predicted[16],
        "tran_vbe_2ua_25c_v":     nominal[PNP_VECTORS[PNP_UA.index(2.0)]][at_report],
        "model_vbe_2ua_25c_v":    float(params.pnp.vbe(2e-6, REPORT_TEMP_C)),
        "model_pnp_n":            params.pnp.n,
        "model_pnp_xti":          params.pnp.xti,
        "model_pnp_eg_v":         params.pnp.eg,
        "model_pnp_fit_mv":       residuals["pnp_fit_mv"],
        "tran_unit_25c_kohm":     nominal["v(unit)"][at_report] / (UNIT_UA * 1e-6) / 1e3,
        "model_unit_25c_kohm":    float(params.unit.at(REPORT_TEMP_C)) / 1e3,
        "model_unit_tc1_ppm":     1e6 * params.unit.tc1,
        "model_unit_tc2_ppm":     1e6 * params.unit.tc2,
        "model_step_units":       params.design.step_units,
        "model_ladder_fit_mv":    residuals["ladder_fit_mv"],
        "tran_divider_gain":      1.2 / nominal["v(div_fb)"][at_report],
        "model_m12":              params.m12(vin, temp_c),
        "model_m13":              params.m13(vin, temp_c),
        "model_vos_a1_mv":        1e3 * params.vos_a1(vin, temp_c),
        "model_vos_ea_mv":        1e3 * params.vos_ea(vin, temp_c),
        "model_noise_100k_uv":    1e6 * noise["100k"]["total"],
        "model_noise_10m_uv":     1e6 * noise["10m"]["total"],
        "model_noise_ref_10m_uv": 1e6 * noise["10m"]["reference"],
        "model_noise_loop_10m_uv": 1e6 * noise["10m"]["loop"],
    }
    if grid:
        report.update({
            "model_sigma_vos_a1_mv":  1e3 * sigma["vos_a1"],
            "model_sigma_m12_pct":    100 * sigma["m12"],
            "model_sigma_m13_pct":    100 * sigma["m13"],
            "model_sigma_vos_ea_mv":  1e3 * sigma["vos_ea"],
            "tran_seed_vref_sigma_pct": 100 * float(np.std([s["vref"] for s in seeds], ddof=1)
                                                    / np.mean([s["vref"] for s in seeds])),
        })
    for name, value in report.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (SpiceError, model.ModelError) as error:
        raise SystemExit(f"error: {error}")
