import math
import os
import re
import resource
import subprocess
import sys
import time as clock
from pathlib import Path

import numpy

from howlatch.bench import command_files, standard_cells
from howlatch.ngspice import fatal_lines
from howlatch.waves import MeasureError, crossing, value_at

BOLTZMANN = 1.380649e-23

# noise sweep and integration
LOWEST_FREQUENCY = 1.0
HIGHEST_FREQUENCY = 1e11
POINTS_PER_DECADE = 20
DENSITY_FREQUENCY = 1e9
LOW_BAND_EDGE = 1e6

# the first stage, found by its nets, and the kit's poly resistors
FIRST_STAGE_NETS = {"di", "dib", "tail"}
POLY_RESISTORS = {"rsil", "rppd", "rhigh"}

# data lines at the start of regeneration, and the differential step that measures the coupling
COMMON_DROP = 0.05
COUPLING_STEP = 0.02

# access transient, in seconds
RESET_END = 1.0e-9
RELEASED = 1.9e-9
LINES_MOVE = 2.0e-9
LINES_SETTLED = 5.5e-9
STOP = 6.0e-9

SPICE_TIMEOUT = 600


class NoiseError(RuntimeError):
    pass


class RawPlot:
    """One plot of an ngspice ASCII raw file, real vectors only."""

    def __init__(self, title, names, values):
        self.title = title
        self.names = names
        self.values = values

    def vector(self, name):
        if name not in self.names:
            raise NoiseError(f"the plot '{self.title}' has no vector {name}")
        return self.values[:, self.names.index(name)]


def read_raw(text):
    """The plots of an ngspice ASCII raw file, in the order written."""
    lines = text.splitlines()
    plots = []
    index = 0
    while index < len(lines):
        if not lines[index].startswith("Title:"):
            if lines[index].strip():
                raise NoiseError(f"raw file line {index + 1} is not a plot header: {lines[index][:60]!r}")
            index += 1
            continue
        header = {}
        while index < len(lines) and lines[index] != "Variables:":
            key, _, value = lines[index].partition(":")
            header[key.strip()] = value.strip()
            index += 1
        try:
            count = int(header["No. Variables"])
            points = int(header["No. Points"])
        except (KeyError, ValueError):
            raise NoiseError("raw file header without its variable and point counts") from None
        if "complex" in header.get("Flags", ""):
            raise NoiseError(f"the plot '{header.get('Plotname')}' is complex, and only real plots are read")
        names = []
        for line in lines[index + 1:index + 1 + count]:
            words = line.split()
            if len(words) < 3:
                raise NoiseError(f"raw file variable line garbled: {line!r}")
            names.append(words[1])
        index += 1 + count
        if index >= len(lines) or lines[index] != "Values:":
            raise NoiseError("raw file without its Values: line")
        index += 1
        numbers = []
        while index < len(lines) and not lines[index].startswith("Title:"):
            numbers.extend(lines[index].split())
            index += 1
        if len(numbers) != points * (count + 1):
            raise NoiseError(f"raw file holds {len(numbers)} numbers where {points} points of {count} vectors need {points * (count + 1)}")
        table = numpy.array(numbers, dtype=float).reshape(points, count + 1)
        if not numpy.array_equal(table[:, 0], numpy.arange(points)):
            raise NoiseError("raw file points are out of order")
        plots.append(RawPlot(header.get("Plotname", ""), names, table[:, 1:]))
    if not plots:
        raise NoiseError("raw file holds no plot")
    return plots


def printed_values(said):
    """Values that ngspice printed as 'name = number'."""
    values = {}
    for line in said.splitlines():
        match = re.match(r"^\s*(\S+)\s+=\s+([-+0-9.eE]+)\s*$", line)
        if match:
            values[match[1]] = float(match[2])
    return values


def window_integral(frequency, power, window_time, tail=True):
    """Integral of a one-sided power density times |sinc(pi f T)|^2 over the sweep, and with tail beyond it.

    The density is interpolated linearly against log frequency onto a grid that resolves the lobes of the
    window. The part above the last frequency is taken with the density held there and sin^2 at its mean
    of one half.
    """
    frequency, power = numpy.asarray(frequency, float), numpy.asarray(power, float)
    if frequency.shape != power.shape or frequency.size < 2:
        raise NoiseError("frequency and density must be equal vectors of two points or more")
    if not (numpy.all(numpy.isfinite(power)) and numpy.all(power >= 0)):
        raise NoiseError("the density holds a negative value or one that is not a number")
    if frequency[0] <= 0 or numpy.any(numpy.diff(frequency) <= 0):
        raise NoiseError("frequency must be positive and increase")
    if not window_time > 0:
        raise NoiseError(f"window of {window_time!r} s")
    lobe = 1.0 / window_time
    low, high = frequency[0], frequency[-1]
    knee = min(max(0.1 * lobe, low), high)
    grid = numpy.unique(numpy.concatenate([
        numpy.geomspace(low, knee, max(2, int(200 * math.log10(knee / low)) + 2)),
        numpy.arange(knee, high, lobe / 100.0),
        [high],
    ]))
    density = numpy.interp(numpy.log(grid), numpy.log(frequency), power)
    weight = numpy.sinc(grid * window_time) ** 2
    inside = float(numpy.trapezoid(density * weight, grid))
    if not tail:
        return inside
    return inside + power[-1] / (2 * math.pi ** 2 * window_time ** 2 * high)


def band_integral(frequency, power, window_time, upper):
    """The window integral of the part of the density below `upper`."""
    frequency, power = numpy.asarray(frequency, float), numpy.asarray(power, float)
    keep = frequency <= upper
    if keep.sum() < 2:
        raise NoiseError(f"fewer than two points below {upper:g} Hz")
    return window_integral(frequency[keep], power[keep], window_time, tail=False)


def subcircuit(text, name):
    """The lines of one subcircuit, continuation lines joined, from .subckt to .ends."""
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line)
    start = next((i for i, line in enumerate(joined)
                  if line.lower().startswith(".subckt") and line.split()[1:2] == [name]), None)
    if start is None:
        raise NoiseError(f"the netlist holds no subcircuit {name}")
    end = next((i for i in range(start, len(joined)) if joined[i].lower().startswith(".ends")), None)
    if end is None:
        raise NoiseError(f"the subcircuit {name} has no .ends")
    return joined[start:end + 1]


def gates_brought_out(lines, name="sense_amp_gates"):
    """The amplifier with its input gates gatep and gaten added as ports, for the noise deck alone."""
    words = lines[0].split()
    ports = [word for word in words[2:] if "=" not in word]
    parameters = [word for word in words[2:] if "=" in word]
    if "gatep" in ports or "gaten" in ports:
        raise NoiseError("the amplifier already has its gates as ports")
    body = " ".join(line for line in lines[1:-1])
    if not re.search(r"\sgatep\s", f" {body} ") or not re.search(r"\sgaten\s", f" {body} "):
        raise NoiseError("the amplifier has no nets gatep and gaten")
    first = " ".join([words[0], name, *ports, "gatep", "gaten", *parameters])
    return [first, *lines[1:-1], f".ends {name}"]


def instances(lines):
    """Instance lines of a subcircuit as lists of words, comments and trailing remarks dropped."""
    found = []
    for line in lines[1:-1]:
        line = line.split("$")[0].strip()
        if line and line[0].lower() in "xmr":
            found.append(line.split())
    return found


def couplings(lines):
    """The coupling capacitors from inp to gatep, one line each; a capacitor drawn in halves has one line a half."""
    found = [" ".join(words) for words in instances(lines)
             if len(words) >= 4 and words[1] == "gatep" and words[2] == "inp" and words[3] == "cap_cmim"]
    if not found:
        raise NoiseError("the amplifier has no coupling capacitor from inp to gatep")
    return found


def first_stage(lines):
    """Transistors whose drain or source lies on di, dib or the first-stage tail."""
    names = [words[0] for words in instances(lines)
             if words[0].lower().startswith("x") and len(words) >= 6 and "mos" in words[5]
             and FIRST_STAGE_NETS & {words[1], words[3]}]
    if not names:
        raise NoiseError("no transistor of the amplifier lies on di, dib or tail")
    return names


def poly_resistors(lines):
    names = []
    for words in instances(lines):
        model = next((word for word in words[1:] if "=" not in word and word.lower() in POLY_RESISTORS), None)
        if model:
            names.append(words[0])
    return names


def device_densities(plot, instance="xsa"):
    """Output noise density of each device of the instance, the sum of its generators.

    ngspice names a device's total onoise_<kind>.<path>.<device> and each generator the same with a suffix,
    so the shortest name under each child instance is taken as its total.
    """
    totals = {}
    for name in plot.names:
        match = re.match(rf"^onoise_\w\.{instance}\.([^.]+)\.", name)
        if match and (match[1] not in totals or len(name) < len(totals[match[1]])):
            totals[match[1]] = name
    if not totals:
        raise NoiseError("the noise output holds no contribution of any device")
    return {device: plot.vector(name) for device, name in totals.items()}


def generator_powers(plot, instance="xsa"):
    """Output noise power of each generator of each device, keyed by device and generator name.

    ngspice writes some generators twice under one name, for example a PSP device's flicker noise, so
    columns of one name are added.
    """
    powers = {}
    for column, name in enumerate(plot.names):
        match = re.match(rf"^onoise_\w\.{instance}\.([^.]+)\.(.+)$", name)
        if match:
            key = (match[1], match[2])
            powers[key] = powers.get(key, 0.0) + plot.values[:, column] ** 2
    return powers


def silent(densities, required):
    """Required devices whose density is missing, zero over the whole sweep, or not a number."""
    quiet = []
    for device in required:
        density = densities.get(device)
        if density is None or not numpy.all(numpy.isfinite(density)) or not numpy.any(density > 0):
            quiet.append(device)
    return quiet


def run_spice(deck, log):
    try:
        done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True,
                              timeout=SPICE_TIMEOUT, cwd=deck.parent)
    except subprocess.TimeoutExpired:
        raise NoiseError(f"{deck.name} ran past {SPICE_TIMEOUT} s") from None
    said = done.stdout + done.stderr
    log.write_text(said)
    fatal = fatal_lines(said.splitlines())
    if done.returncode != 0 or fatal:
        raise NoiseError(f"{deck.name} failed (exit {done.returncode}): " + " | ".join(fatal)[:1500])
    return said


def access_deck(header, netlist, couple_lines):
    """Bias level, coupling and sense window, in one transient, and the coupling capacitors of gatep alone in .ac."""
    measured = "\n".join(f"xcapmeasure{index} cap_top cap_bottom " + " ".join(line.split("$")[0].split()[3:])
                         for index, line in enumerate(couple_lines))
    return f"""* noise bench, bias level, coupling and sense window
.include {header}
.include {netlist}
.include {standard_cells()}

vdd vdd 0 {{vdd}}

* At ff_1p32V_m40C the operating point found no solution without a shunt on every node, as in the checkerboard.
.option rshunt=1e10

* input reset and coupling, with the first stage off
vpre pre_source 0 pwl(0 0 {RESET_END:g} 0 {RESET_END + 50e-12:g} {{vdd}})
xdrivepre pre_n pre_source vdd 0 sg13g2_buf_2
vdl dl_source 0 pwl(0 {{vdd}} {LINES_MOVE:g} {{vdd}} {LINES_MOVE + 100e-12:g} {{vdd-{COMMON_DROP + COUPLING_STEP / 2:g}}})
vdlb dlb_source 0 pwl(0 {{vdd}} {LINES_MOVE:g} {{vdd}} {LINES_MOVE + 100e-12:g} {{vdd-{COMMON_DROP - COUPLING_STEP / 2:g}}})
rdl dl_source dl 2k
rdlb dlb_source dlb 2k
xcdl dl 0 cparasitic c=15f
xcdlb dlb 0 cparasitic c=15f
xshift 0 vdd pre_n dl dlb shift_out vdd 0 sense_amp mm_input=0 mm_load=0 mm_second=0

* sense timer in the fast setting, loaded by an amplifier
vgo go_source 0 pwl(0 0 {RESET_END:g} 0 {RESET_END + 50e-12:g} {{vdd}})
vrobust robust_source 0 0
xdrivego sense_go go_source vdd 0 sg13g2_buf_2
xdriverobust robust robust_source vdd 0 sg13g2_buf_2
xtimer sense_go robust sae saeb vdd 0 sense_timer mm_timer=0
vloaddl load_dl 0 {{vdd-0.045}}
vloaddlb load_dlb 0 {{vdd-0.055}}
xload sae saeb vdd load_dl load_dlb load_out vdd 0 sense_amp mm_input=0 mm_load=0 mm_second=0

* coupling capacitors alone
vcapdrive cap_bottom 0 dc 0 ac 1
{measured}
vcapsense cap_top 0 dc 0

.control
set filetype=ascii
save v(pre_n) v(dl) v(dlb) v(xshift.gatep) v(xshift.gaten) v(sense_go) v(sae) v(saeb) vcapsense#branch
tran 5p {STOP:g}
write access.raw
ac lin 1 1meg 1meg
let coupling_f = abs(imag(vcapsense#branch))/(2*pi*1e6)
print coupling_f
.endc

.end
"""


def noise_deck(header, copy, vdd, bias, prefix="", check=True):
    """The first stage at the balance point, its gates driven differentially at the given level.

    With check, a second sweep takes v(di) alone, where the tail, whose noise is common to di and dib and
    cancels in the differential, shows its own contribution.
    """
    guess = vdd / 4
    sweep = f"dec {POINTS_PER_DECADE} {LOWEST_FREQUENCY:g} {HIGHEST_FREQUENCY:g} 1"
    single = f"noise v(xsa.di) vin {sweep}\nsetplot noise3\nwrite {prefix}single.raw\n" if check else ""
    return f"""* noise bench, first stage where regeneration begins
.include {header}
.include {copy}
.option sparse

vdd vdd 0 {{vdd}}
vsae sae 0 {{vdd}}
vsaeb saeb 0 {{vdd}}
vpre pre_n 0 {{vdd}}
vdl dl 0 {{vdd-{COMMON_DROP:g}}}
vdlb dlb 0 {{vdd-{COMMON_DROP:g}}}

* differential input at the gates
vcommon common 0 {bias:.6f}
vin in 0 dc 0 ac 1
egatep gatep common in 0 0.5
egaten gaten common in 0 -0.5

xsa sae saeb pre_n dl dlb dout vdd 0 gatep gaten sense_amp_gates mm_input=0 mm_load=0 mm_second=0
.nodeset v(xsa.di)={guess:.4f} v(xsa.dib)={guess:.4f}

.control
set filetype=ascii
op
print v(xsa.di) v(xsa.dib) v(xsa.tail)
noise v(xsa.di,xsa.dib) vin {sweep}
setplot noise1
write {prefix}differential.raw
{single}.endc

.end
"""


def access(folder, header, netlist, couple_lines, vdd):
    deck = folder / "noise_access.sp"
    deck.write_text(access_deck(header, netlist, couple_lines))
    said = run_spice(deck, folder / "noise_access.log")
    coupling = printed_values(said).get("coupling_f")
    if coupling is None or not coupling > 0:
        raise NoiseError("the coupling capacitor gave no capacitance in .ac")
    plot = read_raw((folder / "access.raw").read_text())[0]
    time = plot.vector("time")
    half = vdd / 2

    gatep, gaten = plot.vector("v(xshift.gatep)"), plot.vector("v(xshift.gaten)")
    line_p, line_n = plot.vector("v(dl)"), plot.vector("v(dlb)")
    bias = 0.5 * (value_at(time, gatep, 0.9 * RESET_END) + value_at(time, gaten, 0.9 * RESET_END))
    release = crossing(time, plot.vector("v(pre_n)"), half, rising=True)
    if release > RELEASED - 0.5e-9:
        raise NoiseError(f"pre_n rose at {release * 1e9:.2f} ns, too late to settle the released gates")
    gates = [value_at(time, gatep - gaten, when) for when in (RELEASED, LINES_SETTLED)]
    lines = [value_at(time, line_p - line_n, when) for when in (RELEASED, LINES_SETTLED)]
    if abs(lines[1] - lines[0]) < 0.5 * COUPLING_STEP:
        raise NoiseError(f"the data lines moved {abs(lines[1] - lines[0]) * 1e3:.2f} mV apart, not {COUPLING_STEP * 1e3:g} mV")
    ratio = (gates[1] - gates[0]) / (lines[1] - lines[0])

    sae_rise = crossing(time, plot.vector("v(sae)"), half, rising=True)
    saeb_fall = crossing(time, plot.vector("v(saeb)"), half, rising=False, after=sae_rise)
    settled = 0.5 * (value_at(time, gatep, LINES_SETTLED) + value_at(time, gaten, LINES_SETTLED))
    return {"bias": bias, "settled": settled, "ratio": ratio, "coupling": coupling, "window": saeb_fall - sae_rise}


def noise(folder, header, lines, vdd, bias, prefix="", check=True):
    copy = folder / "sense_amp_gates.spice"
    copy.write_text("\n".join(gates_brought_out(lines)) + "\n")
    deck = folder / f"noise_{prefix}first_stage.sp"
    deck.write_text(noise_deck(header, copy, vdd, bias, prefix, check))
    said = run_spice(deck, folder / f"noise_{prefix}first_stage.log")
    # .noise runs with KLU off, so the deck asks for Sparse and the log must show that it got it.
    if "Using SPARSE 1.3" not in said or re.search(r"Using KLU", said):
        raise NoiseError("the noise deck did not run on Sparse 1.3")
    point = printed_values(said)
    try:
        di, dib = point["v(xsa.di)"], point["v(xsa.dib)"]
    except KeyError:
        raise NoiseError("the operating point printed no di or dib") from None
    differential = read_raw((folder / f"{prefix}differential.raw").read_text())[0]
    single = read_raw((folder / f"{prefix}single.raw").read_text())[0] if check else None
    for plot in (differential, single) if check else (differential,):
        if plot.title != "Noise Spectral Density Curves":
            raise NoiseError(f"expected the noise spectra, found the plot '{plot.title}'")
    return di, dib, differential, single


def balanced(di, dib):
    if abs(di - dib) > 1e-3:
        raise NoiseError(f"di and dib sit {abs(di - dib) * 1e3:.2f} mV apart, not at the balance point")


def spectra(plot):
    """Frequency, the density referred to the differential at the gates, and the gain from there to di and dib."""
    frequency = plot.vector("frequency")
    output = plot.vector("onoise_spectrum")
    gates = plot.vector("inoise_spectrum")
    if not (numpy.all(numpy.isfinite(output)) and numpy.all(numpy.isfinite(gates))):
        raise NoiseError("the noise spectra hold a value that is not a number")
    if numpy.any(gates <= 0) or numpy.any(output <= 0):
        raise NoiseError("the noise spectra hold a zero")
    return frequency, gates, output / gates


def estimate(folder, header, netlist):
    vdd = float(os.environ["SIGNOFF_VDD"])
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    lines = subcircuit(Path(netlist).read_text(), "sense_amp")
    couple = couplings(lines)
    required = first_stage(lines) + poly_resistors(lines)

    found = access(folder, header, netlist, couple, vdd)
    if not 0.5 < found["ratio"] < 1.0:
        raise NoiseError(f"coupling ratio {found['ratio']:.4f} lies outside 0.5 to 1")
    di, dib, differential, single = noise(folder, header, lines, vdd, found["bias"])
    balanced(di, dib)

    # every first-stage device must make noise
    quiet = silent(device_densities(single), required)
    if quiet:
        raise NoiseError("no noise from " + ", ".join(quiet) + " in the .noise output of v(di)")

    # input-referred at the data lines
    ratio, window = found["ratio"], found["window"]
    frequency, gates, gain = spectra(differential)
    lines_power = (gates / ratio) ** 2
    first = window_integral(frequency, lines_power, window)
    low = band_integral(frequency, lines_power, window, LOW_BAND_EDGE)
    gate_capacitance = found["coupling"] / ratio
    reset = 2 * BOLTZMANN * kelvin / gate_capacitance / ratio ** 2
    density = math.exp(numpy.interp(math.log(DENSITY_FREQUENCY), numpy.log(frequency), numpy.log(gates))) / ratio

    # The gates follow the data lines down from the bias by the coupling ratio, so the first stage is
    # taken a second time with its gates at the level they reach in the access transient.
    di_access, dib_access, settled, _ = noise(folder, header, lines, vdd, found["settled"], "access_", check=False)
    balanced(di_access, dib_access)
    settled_frequency, settled_gates, _ = spectra(settled)
    first_settled = window_integral(settled_frequency, (settled_gates / ratio) ** 2, window)

    # shares of the window integral
    shares = {}
    for device, spectrum in device_densities(differential).items():
        shares[device] = window_integral(frequency, (spectrum / gain / ratio) ** 2, window) / first
    generators = {}
    powers = generator_powers(differential)
    totals = {device: min((g for d, g in powers if d == device), key=len) for device, _ in powers}
    for (device, generator), power in powers.items():
        if generator != totals[device]:
            generators[device, generator] = window_integral(frequency, power / (gain * ratio) ** 2, window) / first

    figures = {
        "noise_uv": math.sqrt(first + reset) * 1e6,
        "first_stage_noise_uv": math.sqrt(first) * 1e6,
        "reset_noise_uv": math.sqrt(reset) * 1e6,
        "noise_density_nv": density * 1e9,
        "window_ps": window * 1e12,
        "noise_bandwidth_mhz": 1e-6 / (2 * window),
        "below_1mhz_noise_uv": math.sqrt(max(low, 0.0)) * 1e6,
        "di_balance_v": di,
        "dib_balance_v": dib,
        "gate_bias_v": found["bias"],
        "coupling_ratio": ratio,
        "coupling_ff": found["coupling"] * 1e15,
        "gate_capacitance_ff": gate_capacitance * 1e15,
        "gain_dc": float(gain[0]),
        "gate_access_v": found["settled"],
        "first_stage_noise_access_gates_uv": math.sqrt(first_settled) * 1e6,
        "di_access_v": di_access,
    }
    for group, devices in (("input_pair_share", ("xinp", "xinn")), ("load_pmos_share", ("xlatchpp", "xlatchpn")),
                           ("load_nmos_share", ("xlatchnp", "xlatchnn"))):
        figures[group] = sum(shares.get(device, 0.0) for device in devices)
    ranked = [(device, "total", share) for device, share in sorted(shares.items(), key=lambda item: -item[1])]
    ranked += [(device, generator, share) for (device, generator), share
               in sorted(generators.items(), key=lambda item: -item[1]) if share >= 1e-4]
    return figures, ranked


def main():
    try:
        folder, header, netlist = command_files()
    except KeyError as missing:
        print(f"noise: {missing} is not set; run this bench through signoff", file=sys.stderr)
        return 2
    started = clock.process_time()
    corner = os.environ.get("SIGNOFF_CORNER", "")
    try:
        figures, ranked = estimate(Path(folder), header, netlist)
    except (NoiseError, MeasureError, OSError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    with open(Path(folder) / "noise_contributors.txt", "w") as table:
        table.write(f"share of the first stage's window integral at {corner}, estimate from .noise on the schematic\n")
        for device, generator, share in ranked:
            table.write(f"{device} {generator} {share:.4g}\n")
    print(f"estimate from .noise on the schematic of sense_amp at {corner}, input-referred at the data lines")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {clock.process_time() - started + children.ru_utime + children.ru_stime:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
