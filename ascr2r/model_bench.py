"""ascr2r model bench"""

import argparse
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

from . import measure, model, spectrum

# Operating points: the ends, every one-hot code of the binary section, and every count of unary legs
# Every unary leg ends on the summing node, where KCL fixes only the sum of legs that always switch
# together, so codes 384, 640, 768 and 896 give the counts 3, 5, 6 and 7 that the one-hot codes lack.
CODES = [0, 1, 2, 4, 8, 16, 32, 64, 128, 256, 384, 511, 512, 640, 768, 896, 1023]
# The summing nodes settle their last 1e-4 with a time constant near 65 ns at tt, so a hold is 600 ns
HOLD_NS = 600
EDGE_NS = 2
# Full-scale steps down and up from the last operating point, each held until settled to 1e-4 at ss
STEPS = [0, 1023]
STEP_HOLD_NS = 600
GRID_NS = 1
GRID_LENGTH_NS = 130
END_GRID_NS = 2
END_GRID_LENGTH_NS = 40
MIDSCALE = 512
NOISE_FREQUENCY = 1e6
TRIM = 32
SIDES = {"p": "inp", "m": "inm"}
COMMON_MODE_TOLERANCE = 0.05


def leg_nets(side):
    return [f"leg{side}{bit}" for bit in range(model.BINARY)] + [f"uleg{side}{line}" for line in range(model.UNARY)]


def ladder_nets(side):
    return leg_nets(side) + [f"leg{side}t"] + [f"tap{side}{bit}" for bit in range(model.BINARY)]


def columns():
    names = ["time"]
    for side in SIDES:
        names += ladder_nets(side)
    return names + ["inp", "inm", "outp", "outm", "vrefh", "iref"]


def without_includes(path):
    return "\n".join(line for line in path.read_text().splitlines() if not line.lower().startswith(".include"))


def schedule():
    """Codes and their holds in ns: the operating points, then the full-scale steps."""
    return [(code, HOLD_NS) for code in CODES] + [(code, STEP_HOLD_NS) for code in STEPS]


def edges(plan):
    """Start of every code's hold in ns, and the end of the last."""
    return np.concatenate([[0], np.cumsum([hold for _, hold in plan])])


def code_nets():
    """Every code net at the analog top with the line it carries and whether it is the complement."""
    nets = []
    for line, name in enumerate(model.LINE_NAMES):
        nets += [(name, line, False), (name[0] + "n" + name[1:], line, True)]
    return nets


def code_sources(plan):
    """Sources for D, DN, U and UN stepping through the plan, through 50 Ohm as in top_codes."""
    starts = edges(plan)
    levels = model.code_lines([code for code, _ in plan])
    lines = []
    for net, line, invert in code_nets():
        level = (levels[line] ^ invert).astype(int)
        points = [f"0 {{vdd*{level[0]}}}"]
        for index in range(1, len(plan)):
            edge = starts[index]
            points.append(f"{edge:g}n {{vdd*{level[index - 1]}}}")
            points.append(f"{edge + EDGE_NS:g}n {{vdd*{level[index]}}}")
        lines.append(f"V{net} {net}s 0 pwl({' '.join(points)})")
    for net, _, _ in code_nets():
        lines.append(f"R{net} {net}s {net} 50")
    return "\n".join(lines)


def grid_source(plan, stepped, held):
    """A dummy source whose corners put time points after the edges of the stepped holds and before the ends of the held ones.

    The points come every GRID_NS for GRID_LENGTH_NS after an edge, and every END_GRID_NS over
    the last END_GRID_LENGTH_NS of a hold.
    """
    starts = edges(plan)
    instants = []
    for hold in stepped:
        edge = starts[hold]
        instants += list(np.arange(edge, edge + min(GRID_LENGTH_NS, plan[hold][1]), GRID_NS))
    for hold in held:
        end = starts[hold + 1]
        instants += list(np.arange(end - min(END_GRID_LENGTH_NS, plan[hold][1]), end, END_GRID_NS))
    points = ["0 0"] + [f"{instant:g}n {index % 2}m" for index, instant in enumerate(sorted(set(instants)))]
    return f"Vgrid grid 0 pwl({' '.join(points)})\nRgrid grid 0 1meg"


def header_reltol(header):
    """The reltol that the header sets, or ngspice's default."""
    found = re.findall(r"reltol\s*=\s*([0-9.eE+-]+)", pathlib.Path(header).read_text(), flags=re.IGNORECASE)
    return found[-1] if found else "1e-3"


def control(vdd, reltol, plan, small_signal=True):
    nets = {name: f"v(xdut.xlad.{name})" for side in SIDES for name in ladder_nets(side)}
    nets.update({"inp": "v(xdut.inp)", "inm": "v(xdut.inm)", "outp": "v(outp)", "outm": "v(outm)",
                 "vrefh": "v(vrefh)"})
    stop = edges(plan)[-1]
    lines = [".control", "set num_threads=1", "set numdgt=15", "set wr_singlescale", "set wr_vecnames",
             "save " + " ".join(nets.values()) + " i(vrefh)", ""]

    # step the codes in one transient, so that each point starts from the last
    # Gear integration is used because trapezoidal ringing leaves false capacitor currents
    # at the taps, which KCL would read as conductance. Settled points need no tighter reltol.
    lines += ["* step the codes", "option method=gear reltol=1e-3 trtol=20", f"tran 100n {stop:g}n", ""]
    lines += [f"let {name} = {probe}" for name, probe in nets.items()]
    lines += ["let iref = -i(vrefh)", "wrdata points.txt " + " ".join(columns()[1:]), "delete all", ""]
    if not small_signal:
        return "\n".join(lines + [".endc", ".end"])

    # closed-loop response from the reference at code 0, the sources' value at time 0
    # At midscale both ladders hold half of VREFH, so the reference moves only the common mode.
    lines += ["* closed-loop response", "alter @vrefh[acmag] = 1", "ac dec 20 10k 100meg",
              "let response = mag(v(outp) - v(outm))", "wrdata response.txt response", ""]

    # output noise at midscale with every code source held
    # The header's reltol is restored first, because with the looser one the operating point
    # at code 512 fails gmin and source stepping and takes the slow transient fallback.
    lines += ["* output noise at midscale", f"option reltol={reltol}"]
    midscale = model.code_lines([MIDSCALE])[:, 0]
    for net, line, invert in code_nets():
        level = vdd * (midscale[line] ^ invert)
        lines.append(f"alter @v{net}[pwl] = [ 0 {level:.6g} 1 {level:.6g} ]")
    lines += ["noise v(outp, outm) vrefh dec 20 100k 10meg", "setplot noise1",
              "wrdata density.txt onoise_spectrum", ".endc", ".end"]
    return "\n".join(lines)


def deck(root, header, netlist, vdd, plan=None, small_signal=True):
    plan = plan or schedule()
    parts = [
        "* ascr2r model parameters from the analog top",
        f".include {header}",
        f".include {netlist}",
        without_includes(root / "circuits" / "ascr2r_analog.spice"),
        without_includes(root / "benches" / "top_fixture.spice"),
        f".param trim={TRIM}",
        "",
        "* code inputs",
        code_sources(plan),
        "",
        "* time points after the full-scale steps and before the ends of the operating points",
        "* The time constant is read from the decay of a ripple near 1e-3 of the step, which gear damps",
        "* when its steps grow to several ns at the loose reltol. Breakpoints every 1 ns keep it.",
        "* Steps of 100 ns at the end of a hold leave capacitor currents that KCL reads as conductance,",
        "* so the last 40 ns of every operating point get a breakpoint every 2 ns.",
        grid_source(plan, range(len(CODES), len(CODES) + len(STEPS)), range(len(CODES))),
        "",
        "* KLU gives wrong noise",
        ".options sparse",
        "",
        control(vdd, header_reltol(header), plan, small_signal),
    ]
    return "\n".join(parts) + "\n"


def simulate(folder, text):
    path = folder / "model.sp"
    path.write_text(text)
    log = folder / "model.log"
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    errors = [line for line in log.read_text().splitlines() if line.lower().lstrip().startswith("error")]
    if result.returncode != 0 or errors:
        for line in errors[:5]:
            print(f"ngspice: {line}", file=sys.stderr)
        raise SystemExit(f"the simulation failed (ngspice exit {result.returncode}), see {log}")


def operating_points(folder):
    """Node voltages at the end of every code's hold, 1 ns before the next code's edge."""
    table = measure.read_table(folder / "points.txt", columns())
    instants = [((index + 1) * HOLD_NS - 1) * 1e-9 for index in range(len(CODES))]
    return {name: measure.sample(table["time"], table[name], instants) for name in table}


def side_voltages(points, side):
    legs = np.column_stack([points[name] for name in leg_nets(side)])
    taps = np.column_stack([points[f"tap{side}{bit}"] for bit in range(model.BINARY)])
    summing = points[SIDES[side]]
    output = points["outm" if side == "p" else "outp"]
    return legs, points[f"leg{side}t"], taps, summing, output


def step_dynamics(folder, plan):
    """Slew rate and time constant of the full-scale steps, the smaller equivalent slew rate and the larger time constant of the two."""
    table = measure.read_table(folder / "points.txt", ["time", "outp", "outm"])
    starts = 1e-9 * edges(plan)
    first = len(CODES)
    found = [measure.step_dynamics(table["time"], table["outp"] - table["outm"], starts[index], starts[index + 1])
             for index in range(first, first + len(STEPS))]
    # take the slew rate that leaves each step's error area, which the period means read
    rates = [model.equivalent_slew_rate(step["step"], step["tau"], step["area"]) for step in found]
    for code, step, rate in zip(STEPS, found, rates):
        print(f"step to code {code}: {step['step']:+.4f} V, steepest slope {1e-6 * step['slope']:.2f} V/us, "
              f"time constant {1e9 * step['tau']:.3f} ns, error area {1e9 * step['area']:.3f} V ns, "
              f"equivalent slew rate {1e-6 * rate:.2f} V/us")
    return min(rates), max(step["tau"] for step in found)


def build(points, bandwidth, density, slew_rate, time_constant):
    """The model from the operating points, the closed-loop bandwidth, the noise density and the step dynamics."""
    vrefh = float(np.mean(points["vrefh"]))
    found, currents = {}, []
    for side in SIDES:
        legs, terminal, taps, summing, output = side_voltages(points, side)

        # read each leg's state from its node, so that the model follows the wiring
        high = legs > vrefh / 2
        model.check_legs(high, side)
        conductances = model.ladder_conductances(legs, terminal, taps, summing, output)
        current = np.sum(np.where(high, model.leg_currents(conductances, legs, taps, summing), 0), axis=1)
        found[side] = (conductances, high, legs, terminal, taps, summing)
        currents.append(current)

    # scale both ladders by the reference current
    scale, *_ = np.linalg.lstsq(np.column_stack(currents), points["iref"], rcond=None)
    ladders = {}
    for (side, (conductances, high, legs, terminal, taps, summing)), factor in zip(found.items(), scale):
        scaled = {name: value * factor for name, value in conductances.items() if name != "singular"}
        on_high, on_low, terminal_on = model.on_resistances(scaled, high, legs, terminal, taps, summing, vrefh, 0.0)
        line, inverted = model.wiring(CODES, high)
        ladders[side] = model.Ladder(leg=scaled["leg"], series=scaled["series"], link=scaled["link"],
                                     terminal=scaled["terminal"], feedback=scaled["feedback"], shunt=scaled["shunt"],
                                     on_high=on_high, on_low=on_low, terminal_on=terminal_on, line=line,
                                     inverted=inverted)

    gain, offset = model.buffer_fit(points["inp"], points["inm"], points["outp"], points["outm"])
    common_mode = float(np.mean((points["outp"] + points["outm"]) / 2))
    buffer = model.Buffer(gain=gain, offset=offset, common_mode=common_mode, bandwidth=bandwidth,
                          noise_density=density, slew_rate=slew_rate, time_constant=time_constant)
    return model.Dac(ladder_p=ladders["p"], ladder_m=ladders["m"], buffer=buffer, vrefh=vrefh)


def load(folder):
    """The model, the operating points, the bandwidth and the noise density of a finished run."""
    points = operating_points(folder)
    slew_rate, time_constant = step_dynamics(folder, schedule())
    response = measure.read_table(folder / "response.txt", ["frequency", "response"])
    density = measure.read_table(folder / "density.txt", ["frequency", "onoise_spectrum"])
    bandwidth = spectrum.corner_frequency(response["frequency"], response["response"])
    noise = spectrum.density_at(density["frequency"], density["onoise_spectrum"], NOISE_FREQUENCY)
    return build(points, bandwidth, noise, slew_rate, time_constant), points, bandwidth, noise


def fault(points, vdd):
    """Why the span or the output common mode of the operating points is refused, or an empty string."""
    vd = dict(zip(CODES, points["outp"] - points["outm"]))
    found = measure.span_fault(vd[1023] - vd[0], 4 / 3 * measure.FULL_SCALE_CODE / measure.CODES * vdd)
    index = CODES.index(MIDSCALE)
    common_mode = (points["outp"][index] + points["outm"][index]) / 2 - vdd / 2
    if not found and abs(common_mode) > COMMON_MODE_TOLERANCE:
        found = f"the output common mode at code 512 is {1e3 * common_mode:.1f} mV from VDD/2"
    return found


def setting(description):
    """The project root, the run folder and the supply of a command bench run by signoff."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args()
    return pathlib.Path.cwd(), pathlib.Path(arguments.folder).resolve(), float(os.environ["SIGNOFF_VDD"])


def main():
    root, folder, vdd = setting(__doc__)
    try:
        model.check_codes(CODES)
    except model.SharedPattern as error:
        raise SystemExit(f"refused before simulating: {error}") from None

    print(f"simulating the analog top at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}")
    simulate(folder, deck(root, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd))

    # read the operating points, the response and the density
    print("building the model from the operating points")
    try:
        dac, points, bandwidth, noise = load(folder)
    except model.SharedPattern as error:
        raise SystemExit(f"refused, {error}, so KCL cannot tell those legs apart") from None
    except measure.BadRecord as error:
        raise SystemExit(f"the simulation's records are unusable: {error}") from None

    # take the model's figures
    inl, dnl = model.linearity(dac)
    modelled = model.transfer(dac)
    vd = dict(zip(CODES, points["outp"] - points["outm"]))
    lsb = (vd[1023] - vd[0]) / measure.FULL_SCALE_CODE
    carry_model = (modelled[512] - modelled[511]) / lsb
    carry_transistor = (vd[512] - vd[511]) / lsb
    ends, means = model.tone(dac)

    figures = {
        "inl_lsb": inl,
        "dnl_lsb": dnl,
        "smallest_step_lsb": model.smallest_step(modelled),
        "carry_model_lsb": carry_model,
        "carry_transistor_lsb": carry_transistor,
        "carry_difference_lsb": abs(carry_model - carry_transistor),
        "sfdr_dbc": spectrum.sfdr_dbc(means, model.TONE_CYCLES),
        "sfdr_settled_dbc": spectrum.sfdr_dbc(ends, model.TONE_CYCLES),
        "tau_ns": 1e9 * dac.buffer.time_constant,
        "gain": dac.buffer.gain,
        "offset_mv": 1e3 * dac.buffer.offset,
        "bandwidth_mhz": 1e-6 * bandwidth,
        "noise_nv_rthz": 1e9 * noise,
    }
    if math.isfinite(dac.buffer.slew_rate):
        figures["slew_v_per_us"] = 1e-6 * dac.buffer.slew_rate
    else:
        print("slew rate: none, both steps leave no more error area than a linear step")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # refuse a circuit whose span or common mode is wrong
    if found := fault(points, vdd):
        print(f"Error: refused, {found}")
        sys.exit(1)


if __name__ == "__main__":
    main()
