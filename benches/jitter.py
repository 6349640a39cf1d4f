import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import benchlib, measure

BOLTZMANN = 1.380649e-23

PHOTON_NS = 5.0
RECORD_NS = 40.0

# noise slower than LOW_HZ is drift, which the trim and the corners carry
LOW_HZ = 1e3
SWEEP_LOW_HZ = 1.0
SWEEP_HIGH_HZ = 1e10
POINTS_PER_DECADE = 10

# the ramp node's capacitance is read from its admittance here
CAP_HZ = 1e7

# the trip and ramp noise are summed coherently up to the frequency where the
# comparator's gain has fallen by this share or the ramp kernel has left T^2
FLAT_GAIN = 0.95
FLAT_WINDOW = 0.05

# the held ramp's range around the trip reference, and the CMPB window of the trip point
SEARCH_BELOW_V = 0.2
SEARCH_ABOVE_V = 0.1
TRIP_WINDOW = (0.35, 0.65)

RAMP = "xpix.xcore.ramp"
VREF = "xpix.xcore.vref"
CMPB = "xpix.xcore.cmpb"
DET = "xpix.xcore.det"
STATE_NODES = ("sense", DET, "xpix.xcore.gateb", "xpix.xcore.trip", "xpix.xcore.phase", CMPB, VREF)
POLY_MODEL = "sky130_fd_pr__res_high_po"
PIXEL = ("xpix", "snipad")


class NoiseError(ValueError):
    pass


# ngspice raw files

def read_raw(path):
    """Names and values (points by variables) of the one real plot of an ngspice raw file, ASCII or binary."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such file")
    blob = path.read_bytes()
    header = {}
    names = []
    position = 0
    while True:
        end = blob.find(b"\n", position)
        if end < 0:
            raise NoiseError(f"{path}: the header never ends")
        line = blob[position:end].decode(errors="replace")
        position = end + 1
        if line in ("Binary:", "Values:"):
            kind = line
            break
        if line == "Variables:":
            try:
                count = int(header["no. variables"])
            except (KeyError, ValueError):
                raise NoiseError(f"{path}: variables before their count") from None
            for _ in range(count):
                end = blob.find(b"\n", position)
                fields = blob[position:end].decode(errors="replace").split()
                if end < 0 or len(fields) < 3 or fields[0] != str(len(names)):
                    raise NoiseError(f"{path}: garbled variable list")
                names.append(fields[1])
                position = end + 1
            continue
        key, colon, value = line.partition(":")
        if colon:
            header[key.strip().lower()] = value.strip()
    try:
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise NoiseError(f"{path}: no point count") from None
    if header.get("flags", "").split()[:1] != ["real"]:
        raise NoiseError(f"{path}: only real plots are read, not {header.get('flags')!r}")
    if not names or points < 1:
        raise NoiseError(f"{path}: no data")
    if kind == "Binary:":
        size = points * len(names) * 8
        if len(blob) - position != size:
            raise NoiseError(f"{path}: {len(blob) - position} bytes of data, expected {size}")
        values = np.frombuffer(blob, dtype="<f8", count=points * len(names), offset=position)
    else:
        fields = blob[position:].decode(errors="replace").split()
        step = len(names) + 1
        if len(fields) != points * step:
            raise NoiseError(f"{path}: {len(fields)} fields of data, expected {points * step}")
        table = np.array(fields, dtype=object).reshape(points, step)
        if any(index != str(number) for number, index in enumerate(table[:, 0])):
            raise NoiseError(f"{path}: points out of order")
        try:
            values = table[:, 1:].astype(float)
        except ValueError:
            raise NoiseError(f"{path}: unreadable value") from None
    values = np.array(values, dtype=float).reshape(points, len(names))
    if not np.all(np.isfinite(values)):
        raise NoiseError(f"{path}: non-finite value")
    return names, values


def node_voltages(names, row):
    """Node voltages of one point of a plot, without the nodes inside device models."""
    voltages = {}
    for name, value in zip(names, row):
        match = re.fullmatch(r"v\(([\w.]+)\)", name)
        if match and "#" not in name:
            voltages[match.group(1)] = float(value)
    return voltages


# noise integrals

def _spectrum(freq, psd):
    freq = np.asarray(freq, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if freq.ndim != 1 or freq.shape != psd.shape or freq.size < 2:
        raise NoiseError("a spectrum needs two or more frequencies, one density each")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(psd))):
        raise NoiseError("non-finite frequency or density")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise NoiseError("frequencies must be positive and rising")
    if np.any(psd < 0):
        raise NoiseError("negative power density")
    return freq, psd


def _power_law(freq, psd, at):
    """psd between its samples as a power law (straight in log-log)."""
    floor = np.finfo(float).tiny
    return np.exp(np.interp(np.log(at), np.log(freq), np.log(np.maximum(psd, floor))))


def band_power(freq, psd, low, high):
    """Integral of a one-sided power density from low to high, each segment a power law."""
    freq, psd = _spectrum(freq, psd)
    if not freq[0] <= low < high <= freq[-1]:
        raise NoiseError(f"band {low:g} to {high:g} Hz outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    inside = (freq > low) & (freq < high)
    f = np.concatenate(([low], freq[inside], [high]))
    s = _power_law(freq, psd, f)
    total = 0.0
    for f0, f1, s0, s1 in zip(f[:-1], f[1:], s[:-1], s[1:]):
        if min(s0, s1) < 1e-300:
            total += (s0 + s1) / 2 * (f1 - f0)
            continue
        exponent = math.log(s1 / s0) / math.log(f1 / f0)
        if abs(exponent) > 40:
            total += (s0 + s1) / 2 * (f1 - f0)
        elif abs(exponent + 1) < 1e-9:
            total += s0 * f0 * math.log(f1 / f0)
        else:
            total += s0 * f0 / (exponent + 1) * ((f1 / f0) ** (exponent + 1) - 1)
    return total


def window_variance(freq, psd, window, low):
    """Variance of the integral of a stationary noise over a window, from its one-sided density.

    The kernel is (sin(pi f T) / (pi f))^2, so a current density in A^2/Hz gives the
    charge variance in C^2. Above the sweep the density is taken as flat at its last
    value and the kernel at its mean, 1 / (2 pi^2 f^2).
    """
    freq, psd = _spectrum(freq, psd)
    if not window > 0:
        raise NoiseError(f"window must be positive, got {window}")
    if not freq[0] <= low < 1 / window:
        raise NoiseError(f"low edge {low:g} Hz outside the sweep or above 1/T")
    top = freq[-1]
    if top * window < 20:
        raise NoiseError(f"the sweep ends at {top:g} Hz, within 20 lobes of the {window:g} s window")
    # the kernel has a zero every 1/T, so 64 points a lobe above 1/T
    knee = 1 / window
    grid = np.unique(np.concatenate((np.geomspace(low, knee, 400), np.arange(knee, top, 1 / (64 * window)), [top])))
    values = _power_law(freq, psd, grid) * (np.sin(np.pi * grid * window) / (np.pi * grid)) ** 2
    inner = float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)))
    return inner + psd[-1] / (2 * np.pi ** 2 * top)


def noise_band(freq, gain):
    """Equivalent noise bandwidth of a response: the integral of |H|^2 over |H|^2 at the lowest frequency."""
    freq, power = _spectrum(freq, np.abs(np.asarray(gain)) ** 2)
    if not power[0] > 0:
        raise NoiseError("no gain at the lowest frequency")
    return band_power(freq, power, freq[0], freq[-1]) / power[0]


# contributions

def device_densities(names, values):
    """Noise density of each device in an ngspice noise1 plot, without its generators.

    Device vectors are named onoise.NAME or onoise_NAME; a vector whose name is another
    one's name plus a last .PART or _PART is a generator of that device and is left out.
    """
    vectors = {}
    for index, name in enumerate(names):
        if name.startswith("onoise") and name != "onoise_spectrum" and len(name) > 7 and name[6] in "._":
            vectors[name[7:]] = values[:, index]
    devices = {}
    for name, density in vectors.items():
        parents = {name.rsplit(separator, 1)[0] for separator in "._" if separator in name}
        if parents & (vectors.keys() - {name}):
            continue
        devices[name] = density
    if not devices:
        raise NoiseError("the noise plot holds no device contributions")
    return devices


def check_contributions(total, devices, tolerance=0.02):
    """Fails on a negative or missing contribution: the devices' powers must add up to the total.

    Gives the worst relative mismatch over the sweep.
    """
    total = np.asarray(total, dtype=float)
    if total.ndim != 1 or not np.all(np.isfinite(total)) or not np.all(total > 0):
        raise NoiseError("the total noise density is missing or zero somewhere in the sweep")
    summed = np.zeros_like(total)
    for name, density in devices.items():
        density = np.asarray(density, dtype=float)
        if density.shape != total.shape or not np.all(np.isfinite(density)):
            raise NoiseError(f"{name}: unreadable noise density")
        if np.any(density < 0):
            raise NoiseError(f"{name}: negative noise density")
        summed += density ** 2
    worst = float(np.max(np.abs(summed / total ** 2 - 1)))
    if worst > tolerance:
        raise NoiseError(f"the devices' noise powers add up to the total only within {100 * worst:.1f}%, "
                         "so some device makes negative noise or is missing")
    return worst


def netlist_instances(text, model_prefix, top):
    """Hierarchical paths of every instance of a kit model under top, from SPICE subcircuits.

    top is the path and subcircuit of the top instance, for example ("xpix", "snipad");
    the paths are in lower case, such as xpix.xcore.x48.
    """
    subcircuits = {}
    body = None
    for line in re.sub(r"\n\+", " ", text).splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()
        if head == ".subckt" and len(fields) > 1:
            body = subcircuits.setdefault(fields[1].lower(), [])
        elif head == ".ends":
            body = None
        elif body is not None and head.startswith("x"):
            model = [field for field in fields[1:] if "=" not in field]
            if model:
                body.append((head, model[-1].lower()))

    found = []

    def visit(path, name, depth):
        if depth > 20:
            raise NoiseError(f"{path}: subcircuits nested too deep")
        for instance, model in subcircuits[name]:
            if model.startswith(model_prefix):
                found.append(f"{path}.{instance}")
            elif model in subcircuits:
                visit(f"{path}.{instance}", model, depth + 1)

    path, name = top
    if name.lower() not in subcircuits:
        raise NoiseError(f"no subcircuit {name} in the netlist")
    visit(path.lower(), name.lower(), 0)
    return found


def members(devices, paths):
    """Device names of the noise plot that sit inside any of the instance paths."""
    return [name for name in devices if any(name.split(".", 1)[-1].startswith(f"{path}.") for path in paths)]


# transient approach to the trip

def trip_approach(t, ramp, compare, detect, vdd, after):
    """Detection, the first fall of CMPB through VDD/2 after it, and the last sample before CMPB leaves VDD, in ns.

    The sample (its index) holds the pixel in its hold-off with the ramp close to the
    trip, which seeds the operating points of the held ramp.
    """
    t, ramp = measure._record(t, ramp)
    compare, detect = (measure._record(t, signal)[1] for signal in (compare, detect))
    later = t > after
    rises = measure.crossings(t[later], detect[later], vdd / 2, "rising")
    if len(rises) != 1:
        raise NoiseError(f"{len(rises)} detections after {after} ns, expected 1")
    falls = measure.crossings(t, compare, vdd / 2, "falling")
    falls = falls[falls > rises[0]]
    if not len(falls):
        raise NoiseError("CMPB never falls after the detection")
    leaving = np.flatnonzero((t > rises[0]) & (t < falls[0]) & (compare < 0.9 * vdd))
    index = (leaving[0] if len(leaving) else int(np.searchsorted(t, falls[0]))) - 1
    if not t[index] > rises[0]:
        raise NoiseError("CMPB leaves VDD at the detection")
    return {"detect": float(rises[0]), "fall": float(falls[0]), "index": int(index),
            "ramp": float(ramp[index])}


def trip_timing(t, ramp, detect, fall, level):
    """Slope, decision delay and ramp time of a ramp whose static trip level is level, in V and ns.

    The slope is taken over the last fifth of the ramp below the level; the delay runs
    from the ramp passing the level to CMPB falling, and the ramp time from the ramp's
    line taken back to zero to CMPB falling.
    """
    t, ramp = measure._record(t, ramp)
    if not level > 0:
        raise NoiseError(f"trip level {level} V")
    window = (t > detect) & (t <= fall)
    start = measure.crossings(t[window], ramp[window], 0.8 * level, "rising")
    reach = measure.crossings(t[window], ramp[window], level, "rising")
    if not len(start) or not len(reach) or not reach[0] > start[0]:
        raise NoiseError(f"the ramp does not pass {level:.4f} V between the detection and the fall of CMPB")
    slope = 0.2 * level / (reach[0] - start[0])
    delay = fall - reach[0]
    return {"slope": float(slope), "delay": float(delay), "ramp_time": float(level / slope + delay)}


def trip_search(probe, low, high, vdd, steps=24, window=TRIP_WINDOW):
    """Held ramp level at which CMPB sits inside window (shares of VDD), by bisection.

    probe(level) gives (held, cmpb), where held is False if the pixel has no hold-off
    state at that level. Below the level sought CMPB is high; above it CMPB is low, or
    the comparator has tripped the pixel out of its hold-off.
    """
    if not low < high:
        raise NoiseError(f"empty search range {low} to {high} V")
    held, compare = probe(low)
    if not held or not compare > vdd / 2:
        raise NoiseError(f"the comparator has already tripped with the ramp held at {low:.4f} V")
    held, compare = probe(high)
    if held and compare > vdd / 2:
        raise NoiseError(f"the comparator has not tripped with the ramp held at {high:.4f} V")
    for _ in range(steps):
        middle = (low + high) / 2
        held, compare = probe(middle)
        if held and window[0] * vdd <= compare <= window[1] * vdd:
            return middle, compare
        if held and compare > vdd / 2:
            low = middle
        else:
            high = middle
    raise NoiseError(f"no held level within {steps} steps puts CMPB between {window[0]} and {window[1]} of VDD "
                     f"(last range {low:.6f} to {high:.6f} V)")


def check_hold_off(values, vdd):
    """Fails unless the held pixel is in its hold-off: SENSE clamped, DET high, the ramp released and charging."""
    for node, label in (("sense", "SENSE"), ("xpix.xcore.gateb", "GATEB"), ("xpix.xcore.trip", "TRIP"),
                        ("xpix.xcore.phase", "PHASE")):
        if not abs(values[f"v({node})"]) < 0.1 * vdd:
            raise NoiseError(f"held ramp: {label} at {values[f'v({node})']:.3f} V, not in the hold-off")
    if not values[f"v({DET})"] > 0.9 * vdd:
        raise NoiseError(f"held ramp: DET at {values[f'v({DET})']:.3f} V, not in the hold-off")
    if not values["i(vhold)"] > 0:
        raise NoiseError(f"held ramp: the source takes {values['i(vhold)']:.3e} A, so the ramp is not charging")


# simulations

def approach(run, code):
    """One photon's ramp up to its trip, and every node voltage just ahead of the crossing."""
    name = "approach"
    body = f"""{benchlib.photon_source([PHOTON_NS])}
.control
save allv
tran {benchlib.tran_step()} {PHOTON_NS + RECORD_NS}n
set filetype=binary
write {name}.raw
{chr(10).join(benchlib.armed_lines(name))}
.endc
"""
    text = run.simulate(run.deck(name, body, code=code), [f"{name}.raw"])
    benchlib.check_armed(text, name, run.vdd)
    names, values = read_raw(run.dir / f"{name}.raw")
    column = {name: index for index, name in enumerate(names)}
    try:
        t = values[:, column["time"]] * 1e9
        ramp, reference, compare, detect = (values[:, column[f"v({node})"]] for node in (RAMP, VREF, CMPB, DET))
    except KeyError as missing:
        raise NoiseError(f"{name}.raw holds no {missing}") from None
    result = trip_approach(t, ramp, compare, detect, run.vdd, PHOTON_NS)
    result.update(t=t, ramp_wave=ramp, reference=float(np.interp(result["fall"], t, reference)),
                  nodes=node_voltages(names, values[result["index"]]))
    return result


class HeldRamp(benchlib.Session):
    """The pixel in its hold-off with the ramp node held by a bench source, for .op, .ac and .noise."""

    def __init__(self, run, code, nodes, level):
        name = "held"
        nodesets = "".join(f".nodeset v({node})={value:.9g}\n" for node, value in nodes.items() if node != RAMP)
        # the source holds the ramp node in place of its capacitor's charge, and the
        # probe reads the source's current as a voltage, 1 V/A
        body = (f"vph photon 0 0\nvhold {RAMP} 0 dc {level:.6f} ac 1\nhprobe probe 0 vhold 1\n"
                f"ecombo combo half {CMPB} 0 1\nhcombo half 0 vhold 1\n"
                f"{nodesets}* ngspice's rusage is printed at the end of the session")
        super().__init__(run, name, run.deck(name, body, code=code))
        # Newton alone, with a 100 ps transient in place of the 10 us fallback: above
        # the trip the pixel has no hold-off state, Newton fails there, the output says
        # so, and the fallback's result is never used
        self.command("optran 1 0 0 10p 100p 0")

    def hold(self, level):
        """Node voltages and source current with the ramp held at level, or None where Newton fails."""
        probes = " ".join(f"v({node})" for node in STATE_NODES)
        text = self.command(f"alter @vhold[dc] = {level:.9f}\nop\nprint {probes} i(vhold)\ndestroy all")
        if "Transient op started" in text:
            return None
        values = {}
        for key in [*(f"v({node})" for node in STATE_NODES), "i(vhold)"]:
            found = re.findall(rf"^{re.escape(key)} = (\S+)\s*$", text, re.MULTILINE)
            if len(found) != 1:
                raise NoiseError(f"held ramp at {level:.6f} V: no single value of {key}")
            values[key] = float(found[0])
        return values

    def response(self, output):
        """Frequency, the ramp node's admittance (A/V) and the gain from the ramp to CMPB, both complex."""
        (self.run.dir / output).unlink(missing_ok=True)
        text = self.command(f"ac dec {POINTS_PER_DECADE} {SWEEP_LOW_HZ:g} {SWEEP_HIGH_HZ:g}\n"
                            "let yr = -real(i(vhold))\nlet yi = -imag(i(vhold))\n"
                            f"let hr = real(v({CMPB}))\nlet hi = imag(v({CMPB}))\n"
                            f"wrdata {output} yr yi hr hi\ndestroy all")
        if "Transient op started" in text:
            raise NoiseError("the ac analysis found no operating point with the ramp held")
        data = measure.read_wrdata(self.run.dir / output, 8)
        return data[:, 0], data[:, 1] + 1j * data[:, 3], data[:, 5] + 1j * data[:, 7]

    def combine(self, trip_gain, charge_gain):
        """Sets combo to trip_gain v(CMPB) + charge_gain i(vhold)."""
        self.command(f"alter ecombo gain = {trip_gain:.9e}\nalter hcombo gain = {charge_gain:.9e}")

    def noise(self, node, output):
        """Names and values of the noise density plot at node, with every device's contribution."""
        (self.run.dir / output).unlink(missing_ok=True)
        text = self.command(f"noise v({node}) vhold dec {POINTS_PER_DECADE} {SWEEP_LOW_HZ:g} {SWEEP_HIGH_HZ:g} 1\n"
                            f"setplot noise1\nset filetype=binary\nwrite {output}\ndestroy all")
        if "Transient op started" in text:
            raise NoiseError("the noise analysis found no operating point with the ramp held")
        names, values = read_raw(self.run.dir / output)
        expected = round(math.log10(SWEEP_HIGH_HZ / SWEEP_LOW_HZ) * POINTS_PER_DECADE) + 1
        if values.shape[0] != expected or names[0] != "frequency":
            raise NoiseError(f"{output}: {values.shape[0]} frequencies, expected {expected}")
        return names, values


def spectra(names, values):
    """Frequency, output and input noise densities and the devices' output densities of a noise plot."""
    column = {name: index for index, name in enumerate(names)}
    try:
        freq, total, referred = (values[:, column[key]] for key in ("frequency", "onoise_spectrum", "inoise_spectrum"))
    except KeyError as missing:
        raise NoiseError(f"the noise plot holds no {missing}") from None
    devices = device_densities(names, values)
    return freq, total, referred, devices


def write_devices(path, weight, devices, total):
    """Each device's share of a weighted noise power, largest first, for review."""
    shares = {name: weight(density ** 2) / total for name, density in devices.items()}
    lines = [f"{share:.6e} {name}" for name, share in sorted(shares.items(), key=lambda item: -item[1]) if share > 0]
    Path(path).write_text("\n".join(lines) + "\n")


def combination(dc_gain, window, slope, current):
    """Gains of combo on CMPB and on the holding source's current, which make it the ramp-referred
    trip noise plus the ramp's charge noise over window on the capacitance I / slope.

    The slope is in V/ns and the window in s; the trip noise refers through the gain from
    the ramp to CMPB at low frequency, which is negative.
    """
    if not (dc_gain < 0 and window > 0 and slope > 0 and current > 0):
        raise NoiseError(f"no combination for gain {dc_gain}, window {window}, slope {slope}, current {current}")
    return 1 / dc_gain, window * slope * 1e9 / current


def flat_band(freq, gain, window, low):
    """Top of the band where the trip and ramp noise add coherently, in Hz.

    It is the highest frequency up to which the comparator's gain stays within FLAT_GAIN
    of its low-frequency value and below FLAT_WINDOW / T, where the ramp's kernel is
    still T^2 and both can be referred by constants. None if that lies below low.
    """
    freq, power = _spectrum(freq, np.abs(np.asarray(gain)) ** 2)
    flat = np.sqrt(power / power[0]) >= FLAT_GAIN
    stop = int(np.argmin(flat)) if not flat.all() else freq.size
    if stop == 0:
        return None
    top = min(freq[stop - 1], FLAT_WINDOW / window)
    return top if top > low else None


def holdoff_jitter(run, code=benchlib.UNTRIMMED_CODE, low_hz=LOW_HZ):
    """rms jitter of one hold-off, estimated from small-signal noise (.noise), and its parts.

    Times are in ns, voltages in V, currents in A, capacitance in F and frequencies in Hz.
    """
    vdd = run.vdd
    edge = approach(run, code)
    session = HeldRamp(run, code, edge["nodes"], edge["ramp"])
    try:
        def probe(level):
            values = session.hold(level)
            if values is None:
                return False, math.nan
            try:
                check_hold_off(values, vdd)
            except NoiseError:
                return False, values[f"v({CMPB})"]
            return True, values[f"v({CMPB})"]

        level, _ = trip_search(probe, edge["ramp"] - SEARCH_BELOW_V, edge["ramp"] + SEARCH_ABOVE_V, vdd)
        state = session.hold(level)
        if state is None:
            raise NoiseError(f"no operating point with the ramp held at {level:.6f} V")
        check_hold_off(state, vdd)
        current = state["i(vhold)"]
        timing = trip_timing(edge["t"], edge["ramp_wave"], edge["detect"], edge["fall"], level)
        slope = timing["slope"]
        window = timing["ramp_time"] * 1e-9
        freq, admittance, gain = session.response("response.txt")
        trip = spectra(*session.noise(CMPB, "noise_trip.raw"))
        ramp = spectra(*session.noise("probe", "noise_ramp.raw"))
        # combo is the ramp-referred trip noise plus the ramp's charge noise over T on
        # the capacitance that the transient slope gives, I / slope
        dc_gain = gain[0].real
        if not abs(gain[0].imag) < 0.01 * abs(dc_gain):
            raise NoiseError(f"the gain to CMPB at {freq[0]:g} Hz is not real: {gain[0]:.4g}")
        session.combine(*combination(dc_gain, window, slope, current))
        combined = spectra(*session.noise("combo", "noise_combined.raw"))
    finally:
        session.close()

    # ramp node: capacitance from the admittance
    index = int(np.argmin(np.abs(freq - CAP_HZ)))
    capacitance = admittance[index].imag / (2 * np.pi * freq[index])
    if not capacitance > 0:
        raise NoiseError(f"the ramp node reads {capacitance:.3e} F")
    effective = current / (slope * 1e9)

    # trip point: input-referred noise of the comparator over its decision band
    trip_freq, trip_total, trip_referred, trip_devices = trip
    trip_error = check_contributions(trip_total, trip_devices)
    band_hz = 1 / (2 * timing["delay"] * 1e-9)
    referral = (trip_referred / trip_total) ** 2

    def trip_power(psd, low=low_hz):
        return band_power(trip_freq, psd * referral, low, band_hz)

    trip_variance = trip_power(trip_total ** 2)
    netlist = run.netlist.read_text() + (benchlib.ROOT / "design" / "snipad.spice").read_text()
    poly = members(trip_devices, netlist_instances(netlist, POLY_MODEL, PIXEL))
    if not poly:
        raise NoiseError("no res_high_po resistor in the noise plot")
    poly_share = sum(trip_power(trip_devices[name] ** 2) for name in poly) / trip_variance
    if not poly_share > 0:
        raise NoiseError("the res_high_po resistors make no noise at the trip point")
    bias_trip = members(trip_devices, ["xpix.xbias"])
    bias_trip_share = sum(trip_power(trip_devices[name] ** 2) for name in bias_trip) / trip_variance

    # ramp: current noise through the holding source, integrated over the ramp time
    ramp_freq, ramp_total, _, ramp_devices = ramp
    ramp_error = check_contributions(ramp_total, ramp_devices)
    charge_variance = window_variance(ramp_freq, ramp_total ** 2, window, low_hz)
    bias_ramp = members(ramp_devices, ["xpix.xbias"])
    bias_power = sum(ramp_devices[name] ** 2 for name in bias_ramp)
    bias_ramp_share = window_variance(ramp_freq, bias_power, window, low_hz) / charge_variance

    # both together below the flat band's top, where the bias noise that moves the trip
    # reference and the ramp current alike partly cancels; apart above it
    combined_freq, combined_total, _, combined_devices = combined
    combined_error = check_contributions(combined_total, combined_devices)
    flat_hz = flat_band(freq, gain, window, SWEEP_LOW_HZ)

    def split_parts(low):
        """Coherent part below the flat band's top, and the trip and ramp parts above it, in V^2."""
        split = max(low, flat_hz) if flat_hz else low
        coherent = band_power(combined_freq, combined_total ** 2, low, split) if split > low else 0.0
        return {"low": coherent, "trip": trip_power(trip_total ** 2, split),
                "ramp": window_variance(ramp_freq, ramp_total ** 2, window, split) / effective ** 2}, split

    parts, split = split_parts(low_hz)
    from_sweep, _ = split_parts(SWEEP_LOW_HZ)
    # the same band with the trip and ramp parts summed in power, to show what cancels
    low_apart = trip_variance - parts["trip"] + charge_variance / effective ** 2 - parts["ramp"]

    # reset: kT/C of the ramp capacitor when the hold switch lets go
    reset_variance = BOLTZMANN * (run.temp + 273.15) / capacitance

    parts["reset"] = from_sweep["reset"] = reset_variance
    apart = trip_variance + charge_variance / effective ** 2 + reset_variance
    write_devices(run.dir / "noise_trip_devices.txt", trip_power, trip_devices, trip_variance)
    write_devices(run.dir / "noise_ramp_devices.txt",
                  lambda psd: window_variance(ramp_freq, psd, window, low_hz), ramp_devices, charge_variance)
    # the device lists stand for the plots, which are large
    for name in ("approach.raw", "noise_trip.raw", "noise_ramp.raw", "noise_combined.raw"):
        (run.dir / name).unlink()
    return {
        "jitter": math.sqrt(sum(parts.values())) / slope,
        "apart": math.sqrt(apart) / slope,
        "from_sweep": math.sqrt(sum(from_sweep.values())) / slope,
        "low_apart": math.sqrt(max(low_apart, 0.0)) / slope,
        **{f"{name}_jitter": math.sqrt(value) / slope for name, value in parts.items()},
        "trip_noise": math.sqrt(trip_variance), "ramp_noise": math.sqrt(charge_variance) / effective,
        "reset_noise": math.sqrt(reset_variance),
        "slope": slope, "slope_from_cap": current / capacitance * 1e-9, "ramp_time": timing["ramp_time"],
        "delay": timing["delay"], "band": band_hz, "flat": split, "low": low_hz,
        "small_signal_band": noise_band(freq, gain), "gain": abs(dc_gain), "trip_level": level,
        "cmpb": state[f"v({CMPB})"], "reference": edge["reference"], "current": current,
        "capacitance": capacitance, "poly_share": poly_share, "poly_devices": len(poly),
        "bias_trip_share": bias_trip_share, "bias_ramp_share": bias_ramp_share,
        "contribution_error": max(trip_error, ramp_error, combined_error),
    }


def main():
    run = benchlib.Run()
    result = holdoff_jitter(run)
    figures = [
        ("holdoff_jitter_ps", result["jitter"] * 1e3),
        ("low_band_jitter_ps", result["low_jitter"] * 1e3),
        ("low_band_apart_ps", result["low_apart"] * 1e3),
        ("trip_jitter_ps", result["trip_jitter"] * 1e3),
        ("ramp_jitter_ps", result["ramp_jitter"] * 1e3),
        ("reset_jitter_ps", result["reset_jitter"] * 1e3),
        ("uncorrelated_jitter_ps", result["apart"] * 1e3),
        ("jitter_from_1hz_ps", result["from_sweep"] * 1e3),
        ("trip_noise_uv", result["trip_noise"] * 1e6),
        ("ramp_noise_uv", result["ramp_noise"] * 1e6),
        ("reset_noise_uv", result["reset_noise"] * 1e6),
        ("slope_v_per_ns", result["slope"]),
        ("slope_from_cap_v_per_ns", result["slope_from_cap"]),
        ("ramp_ns", result["ramp_time"]),
        ("decision_delay_ns", result["delay"]),
        ("low_edge_hz", result["low"]),
        ("flat_band_khz", result["flat"] * 1e-3),
        ("trip_band_mhz", result["band"] * 1e-6),
        ("small_signal_band_mhz", result["small_signal_band"] * 1e-6),
        ("trip_gain", result["gain"]),
        ("trip_level_v", result["trip_level"]),
        ("trip_cmpb_v", result["cmpb"]),
        ("trip_reference_v", result["reference"]),
        ("ramp_current_ua", result["current"] * 1e6),
        ("ramp_cap_ff", result["capacitance"] * 1e15),
        ("poly_noise_share", result["poly_share"]),
        ("poly_resistors", result["poly_devices"]),
        ("bias_trip_share", result["bias_trip_share"]),
        ("bias_ramp_share", result["bias_ramp_share"]),
        ("contribution_error_pct", result["contribution_error"] * 100),
    ]
    for name, value in figures:
        print(f"{name} = {value:.5g}")


if __name__ == "__main__":
    benchlib.run_main(main)
