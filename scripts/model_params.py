"""PALCAP model parameters."""

import re

CODES = 16
# split levels that the wordline deck times, in mV
LEVELS_MV = [50, 100, 150, 200, 250, 300, 350, 400]
# levels between which the bitline slope is taken
SLOPE_FROM_MV = 50
SLOPE_TO_MV = 250

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class ParameterError(Exception):
    pass


class Figures(dict):
    """Figures by name, where a name printed with two values can't be read."""

    def __init__(self):
        super().__init__()
        self.ambiguous = set()

    def __getitem__(self, name):
        if name in self.ambiguous:
            raise ParameterError(f"{name} printed more than once with different values")
        return super().__getitem__(name)


def read_figures(text):
    """Every "name = number" line of a deck's log.

    ngspice prints each meas result under its name, so a name may repeat; only
    a repeated name that is then read fails.
    """
    figures = Figures()
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise ParameterError(f"{name} is not a number: {value}") from None
        if name in figures and dict.__getitem__(figures, name) != number:
            figures.ambiguous.add(name)
        figures[name] = number
    return figures


def series(figures, prefix, keys):
    """Values of prefix_KEY for every key, all of which must be present."""
    missing = [f"{prefix}_{key}" for key in keys if f"{prefix}_{key}" not in figures]
    if missing:
        raise ParameterError(f"missing figures: {', '.join(missing)}")
    return [figures[f"{prefix}_{key}"] for key in keys]


def delay_line(clk_dly_ps):
    """Offset and step of the delay line, in ns, by a least-squares line through every code."""
    if len(clk_dly_ps) != CODES:
        raise ParameterError(f"{len(clk_dly_ps)} delay-line codes, expected {CODES}")
    mean_code = (CODES - 1) / 2
    mean_delay = sum(clk_dly_ps) / CODES
    spread = sum((code - mean_code) ** 2 for code in range(CODES))
    step = sum((code - mean_code) * (delay - mean_delay) for code, delay in enumerate(clk_dly_ps)) / spread
    if step <= 0:
        raise ParameterError(f"the delay line does not grow with its code (step {step:.2f} ps)")
    offset = mean_delay - step * mean_code
    return offset / 1000, step / 1000


def bitline_slope_mv_ns(bitline_ps):
    """Split slope of the replica bitlines between two timed levels."""
    rise = bitline_ps[SLOPE_TO_MV] - bitline_ps[SLOPE_FROM_MV]
    if rise <= 0:
        raise ParameterError("the bitline split does not grow with time")
    return (SLOPE_TO_MV - SLOPE_FROM_MV) / rise * 1000


def time_at_level_ps(times_ps, level_mv):
    """Time at which a split reaches a level, between the two timed levels around it."""
    levels = sorted(times_ps)
    if not levels[0] <= level_mv <= levels[-1]:
        raise ParameterError(f"{level_mv:.1f} mV lies outside the timed levels {levels[0]} to {levels[-1]} mV")
    for low, high in zip(levels, levels[1:]):
        if low <= level_mv <= high:
            fraction = (level_mv - low) / (high - low)
            return times_ps[low] + fraction * (times_ps[high] - times_ps[low])
    raise ParameterError(f"no timed levels around {level_mv:.1f} mV")


def parameters(sae, wordline, cell, skew, qcrit):
    """The model's parameters from the figures of each block deck."""
    offset_ns, step_ns = delay_line(series(sae, "clk_dly_ps", range(CODES)))
    dly_sae = series(sae, "dly_sae_ps", range(CODES))
    sae_q = series(sae, "sae_q_ps", range(1, CODES))
    bitline_ps = dict(zip(LEVELS_MV, series(wordline, "bitline_ps", LEVELS_MV)))
    sense_ps = dict(zip(LEVELS_MV, series(wordline, "sense_ps", LEVELS_MV)))
    for name, times in (("bitline", bitline_ps), ("sense-node", sense_ps)):
        ordered = [times[level] for level in LEVELS_MV]
        if any(later <= earlier for earlier, later in zip(ordered, ordered[1:])):
            raise ParameterError(f"the {name} split does not reach its levels in order: {ordered}")
    if min(dly_sae) <= 0 or min(sae_q) <= 0:
        raise ParameterError("a sense-enable or output delay is not positive")
    for name, deck in (("wordline_ps", wordline), ("cell_current_ua", cell), ("skew_mv", skew), ("qcrit_fc", qcrit)):
        if name not in deck:
            raise ParameterError(f"missing figure: {name}")

    slope = bitline_slope_mv_ns(bitline_ps)
    wordline_ns = wordline["wordline_ps"] / 1000
    skew_mv = skew["skew_mv"]
    if skew_mv <= 0:
        raise ParameterError(f"the replica's skew points the wrong way ({skew_mv:.1f} mV)")

    # the sense nodes reach the skew this long after the bitline ramp would
    sense_at_skew_ns = time_at_level_ps(sense_ps, skew_mv) / 1000
    sense_lag_ns = sense_at_skew_ns - wordline_ns - skew_mv / slope

    current = cell["cell_current_ua"]
    if current <= 0:
        raise ParameterError(f"no read current ({current} uA)")
    return {
        "delay_offset_ns": offset_ns,
        "delay_step_ns": step_ns,
        "wordline_ns": wordline_ns,
        "dly_sae_ns": sum(dly_sae) / CODES / 1000,
        "sae_q_ns": max(sae_q) / 1000,
        "cell_current_ua": current,
        "bitline_ff": current / slope * 1000,
        "sense_lag_ns": sense_lag_ns,
        "skew_mv": skew_mv,
        "qcrit_fc": qcrit["qcrit_fc"],
    }


def write_parameters(values, path, source):
    lines = [f"# PALCAP model parameters, {source}"]
    lines += [f"{name} = {value:.6g}" for name, value in values.items()]
    path.write_text("\n".join(lines) + "\n")
