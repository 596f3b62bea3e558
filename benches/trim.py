#!/usr/bin/env python3
"""Trim bench: calibration by the controller, then input offset by bisection."""

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from rawfile import sample  # noqa: E402
from spice_run import bench_environment, prepare, read_vectors, run_deck  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches" / "trim_template.sp"
SENSE_COLUMN = ROOT / "circuits" / "sense_column.spice"
BITCELL = ROOT / "circuits" / "bitcell.spice"
CONTROLLER = ROOT / "build" / "cosim" / "calibration_controller.vvp"

# Every read goes through one of the four read-mux columns, so the offset after trim is found
# through each. A run carries the 16 cells of the columns that it reads through and no others,
# since the rest sit behind mux devices that are off, and cells on all four columns cost twice
# the CPU time a decision.
ROWS = 16
COLUMNS = 4
MAGNITUDE_MAX = 7

# Calibration clock and phases (ns): 100 MHz, with SAE 1.9 ns after the rising edge as the
# timing block gives it in a calibration cycle at ss_cold, so the amplifier has the 3.1 ns that
# it has in the macro to decide on equal inputs. Reset is released after the first falling
# edge because the controller's asynchronous reset only acts on an edge.
PERIOD_NS = 10.0
FIRST_RISE_NS = 1.0
RESET_RELEASE_NS = 8.5
SAE_DELAY_NS = 1.9
CALIBRATION_CYCLES = 9
FIRST_DECISION_CYCLE = 5
# the column address reaches the selects this long after each rising edge
SELECT_DELAY_NS = 0.3

# Column selected in each calibration cycle, as digits taken in turn ("0", or "0123" for an
# address that changes every cycle). The datasheet leaves the address free during calibration.
CALIBRATION_COLUMNS = "TRIM_CALIBRATION_COLUMNS"

# Measurement cycles (ns). SAE stays high for 3 ns, about what a read leaves it at ss_cold.
# The code and the inputs change at the start of a cycle and SAE rises 3 ns later: at 1.6 ns
# the steering of the 8-unit group had not settled at ss_cold and sf_cold, and decisions came
# out wrong by up to a whole code. The macro gives the trim about 7 ns, from the falling edge
# to the next SAE, and the reset phase here is still shorter than its 5 ns to save CPU time.
MEASURE_START_NS = 1.0
MEASURE_PERIOD_NS = 6.2
MEASURE_SAE_NS = 3.0
MEASURE_SAE_WIDTH_NS = 3.0
MEASURE_SAMPLE_NS = 5.95
EDGE_NS = 0.1
TRAN_STEP_PS = 1000
WARM_UP_CYCLES = [(0, 0, 0, -30.0), (0, 0, 0, 30.0)]

# searches
RESOLUTION_MV = 0.2
AFTER_RESOLUTION_MV = 0.1
POINTS = 3
# At the cold corners a band of unresolved probes narrows a bracket by only a quarter a
# round, so the searches there need more rounds than at tt.
MAX_ROUNDS = 12
MAX_WIDENINGS = 2
MAX_RUNS = 60
BEFORE_SPAN_MV = 60.0
AFTER_SPAN_MV = 15.0
STEP_GUESS_MV = 4.0
SPLIT_FRACTION = 0.5
# A threshold taken from an unresolved band is not a measurement once the decided ends lie
# further apart than two steps.
MAX_BAND_MV = 2 * STEP_GUESS_MV
UNDECIDED_FIRST_MV = 2.0

# The rows judge a mismatch sample on its offsets and cover alone, and trim_step on the nominal
# run, so a sample skips the inner trim positions unless this variable is 1.
SAMPLE_STEPS = "TRIM_SAMPLE_STEPS"

# Noise in the calibration cycles, off unless this variable gives the rms in uV wanted at
# sa_in - sa_inb. Its PWL steps once a cycle, every 10 ns with 0.1 ns edges, 1 ns before SAE
# rises, so each integration window holds one independent draw of the asked rms. White noise of
# the estimated density averaged over t_int, a noise bandwidth of 1/(2 t_int), gives a decision
# that same rms, and decisions 10 ns apart are uncorrelated in both.
NOISE = "TRIM_NOISE_UV"
NOISE_LEAD_NS = 1.0
DIVIDER_PROBE_MV = 10.0
DIVIDER_HOLD_NS = 3.0


class BenchError(RuntimeError):
    pass


# Measurement functions

def decision(level, vdd, allow_undecided=False):
    """0 or 1 from a settled output level, None for a level between the rails where allowed."""
    if not np.isfinite(level):
        raise BenchError(f"output level {level} is not a number")
    if level > 0.8 * vdd:
        return 1
    if level < 0.2 * vdd:
        return 0
    if allow_undecided:
        return None
    raise BenchError(f"output at {level:.3f} V is undecided")


def latched(outp, outn, dout, vdd):
    """1 or 0 once the latch outputs are half a supply apart and dout agrees, else None.

    An amplifier that has not resolved leaves the SR latch, and dout, on the previous decision,
    so dout alone would repeat that decision.
    """
    if not all(np.isfinite(value) for value in (outp, outn, dout)):
        raise BenchError("latch or output level is not a number")
    if abs(outp - outn) < SPLIT_FRACTION * vdd:
        return None
    side = 1 if outp > outn else 0
    return side if decision(dout, vdd, allow_undecided=True) == side else None


def code_bits(levels, vdd):
    """Trim code (sign, magnitude) from the levels of trim3, trim2, trim1, trim0."""
    bits = [decision(level, vdd) for level in levels]
    return bits[0], 4 * bits[1] + 2 * bits[2] + bits[3]


class Search:
    """Search for the input differential at which the decision turns from 0 to 1.

    The decision rises with the differential. The first round also tries both bracket ends,
    low must decide 0 and high 1, and a bracket that misses or whose end stays unresolved is
    widened outward, at most MAX_WIDENINGS times. Each round then tries POINTS evenly spaced
    differentials inside the bracket and keeps the interval where the decision turns. A search
    still wider than its resolution after MAX_ROUNDS rounds has failed.
    """

    def __init__(self, name, sign, magnitude, round_en, low_mv, high_mv, resolution_mv=RESOLUTION_MV, column=0):
        if not high_mv > low_mv:
            raise BenchError(f"{name}: empty bracket {low_mv} to {high_mv} mV")
        if column not in range(COLUMNS):
            raise BenchError(f"{name}: no read-mux column {column!r}")
        self.name = name
        self.column = column
        self.sign = sign
        self.magnitude = magnitude
        self.round_en = round_en
        self.low = low_mv
        self.high = high_mv
        self.resolution = resolution_mv
        self.checked = False
        self.widenings = 0
        self.rounds = 0
        self.band = None

    @property
    def spread(self):
        """Half the unresolved band that the threshold was taken from, or zero."""
        return 0.0 if self.band is None else 0.5 * (self.band[1] - self.band[0])

    @property
    def done(self):
        return self.checked and self.high - self.low <= self.resolution * (1 + 1e-9)

    def probes(self):
        """Differentials (mV) to try in the next round."""
        if self.done:
            return []
        if self.rounds >= MAX_ROUNDS:
            raise BenchError(f"{self.name}: bracket still {self.high - self.low:.3f} mV after {self.rounds} rounds")
        inner = list(np.linspace(self.low, self.high, POINTS + 2)[1:-1])
        return inner if self.checked else [self.low, *inner, self.high]

    def record(self, results):
        """Take one round's (differential_mv, decision) pairs."""
        self.rounds += 1
        results = sorted(results)
        for value, decided in results:
            if decided not in (0, 1, None):
                raise BenchError(f"{self.name}: decision {decided!r} at {value} mV")
            if not self.low <= value <= self.high:
                raise BenchError(f"{self.name}: probe {value} mV outside the bracket")
        if not self.checked:
            (low, low_decision), (high, high_decision) = results[0], results[-1]
            if low != self.low or high != self.high:
                raise BenchError(f"{self.name}: bracket ends were not tried")
            span = high - low
            # Keep the far end when widening, because a retried end that sits on the threshold
            # may decide either way.
            if low_decision != 0:
                self._widen(low - 2 * span, high)
                return
            if high_decision != 1:
                self._widen(low, high + 2 * span)
                return
            self.checked = True
        low, high = self.low, self.high
        for value, decided in results:
            if decided == 1:
                high = value
                break
            if decided == 0:
                low = value
        if not low < high:
            raise BenchError(f"{self.name}: no decision change in {results}")
        inner = [decided for value, decided in results if self.low < value < self.high]
        if inner and all(decided is None for decided in inner):
            # The latch is slowest at its threshold, and at the cold corners it leaves a band of
            # about 2 mV unresolved. Once a round decides nothing inside the bracket, the
            # threshold is taken at the middle of the decided ends.
            if high - low > MAX_BAND_MV:
                raise BenchError(f"{self.name}: unresolved from {low:.2f} to {high:.2f} mV")
            self.band = (low, high)
            middle = 0.5 * (low + high)
            low, high = middle - 0.5 * self.resolution, middle + 0.5 * self.resolution
        self.low, self.high = low, high

    def _widen(self, low, high):
        self.widenings += 1
        if self.widenings > MAX_WIDENINGS:
            raise BenchError(f"{self.name}: no decision change within {low:.1f} to {high:.1f} mV")
        self.low, self.high = low, high

    @property
    def threshold(self):
        if not self.done:
            raise BenchError(f"{self.name}: search not finished")
        return 0.5 * (self.low + self.high)


def check_first_decision(first, threshold_mv, margin_mv):
    """The calibration's first decision, at trim zero, against the threshold found there.

    At the cold corners an input within about 2 mV of the threshold may still be resolving when
    dout is read, so an undecided first decision is accepted only that near the threshold.
    """
    if first is None:
        if abs(threshold_mv) > UNDECIDED_FIRST_MV:
            raise BenchError(f"first decision undecided with the threshold {threshold_mv:.2f} mV away")
        print(f"first decision still resolving when read, threshold {threshold_mv:.2f} mV", file=sys.stderr)
        return
    if abs(threshold_mv) > margin_mv and (threshold_mv < 0) != (first == 1):
        raise BenchError(f"first decision {first} disagrees with threshold {threshold_mv:.2f} mV; "
                         "the runs do not share one mismatch draw")


def signed_code(sign, magnitude):
    """Trim position along one axis: sign 1 counts up, sign 0 counts down."""
    return magnitude if sign else -magnitude


def largest_step(offsets, spreads=None):
    """Largest offset change between neighbouring trim positions, from {position: offset_mv}.

    spreads holds, for a position whose threshold came from an unresolved band, half the band,
    which widens each of its two steps so that the figure stays an upper bound.
    """
    positions = sorted(offsets)
    if len(positions) < 2:
        raise BenchError("fewer than two trim positions")
    if positions != list(range(positions[0], positions[-1] + 1)):
        raise BenchError(f"trim positions {positions} are not contiguous")
    steps = np.abs(np.diff([offsets[position] for position in positions]))
    if spreads:
        margins = np.array([spreads.get(position, 0.0) for position in positions])
        steps = steps + margins[:-1] + margins[1:]
    if not np.all(np.isfinite(steps)):
        raise BenchError("trim offsets are not numbers")
    return float(np.max(steps))


def cover(before_mv, full_trim_mv):
    """Trim range on the side that opposes the offset, less the untrimmed offset magnitude.

    Both arguments are thresholds, the first at trim zero, the second at full trim against it.
    """
    reach = full_trim_mv - before_mv
    if before_mv != 0 and np.sign(reach) != -np.sign(before_mv):
        return -abs(reach) - abs(before_mv)
    return abs(reach) - abs(before_mv)


def residue(after_mv):
    return abs(after_mv)


def worst_column(residues):
    """Column and figure of the largest offset after trim, from {column: residue_mv}."""
    if not residues:
        raise BenchError("no column was measured after trim")
    for column, value in residues.items():
        if not np.isfinite(value):
            raise BenchError(f"column {column}: offset after trim {value} is not a number")
    column = max(residues, key=lambda key: residues[key])
    return column, residues[column]


def calibration_columns(text):
    """Column of each calibration cycle from a setting such as "0" or "0123"; column 0 when unset."""
    if text is None or text == "":
        text = "0"
    if not text.isdigit() or any(int(digit) >= COLUMNS for digit in text):
        raise BenchError(f"{CALIBRATION_COLUMNS}={text!r} is not a list of column digits 0 to {COLUMNS - 1}")
    return [int(text[cycle % len(text)]) for cycle in range(CALIBRATION_CYCLES)]


def noise_setting(text):
    """Rms in uV asked for at the amplifier input, or None when the option is off."""
    if text is None or text == "":
        return None
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"{NOISE}={text!r} is not a number") from None
    if not np.isfinite(value) or value <= 0:
        raise BenchError(f"{NOISE}={text!r} is not a positive rms in uV")
    return value


def noise_seed(header_text, sample):
    """Seed of the noise draw, from the header's mismatch seed and whether the run is a sample."""
    seeds = re.findall(r"(?im)^\s*\.option\s+seed\s*=\s*(\S+)", header_text)
    if len(seeds) != 1 or not seeds[0].isdigit():
        raise BenchError(f"header sets the seed to {seeds}, not once to a number")
    return [int(seeds[0]), int(sample)]


def noise_values(count, rms_v, seed):
    """count independent normal values of the given rms, the same for the same seed."""
    if count < 1 or not np.isfinite(rms_v) or rms_v <= 0:
        raise BenchError(f"cannot draw {count} noise values of rms {rms_v}")
    return np.random.default_rng(seed).standard_normal(count) * rms_v


def divider_ratio(source_mv, input_mv):
    """Slope of sa_in - sa_inb over the differential at the bitline sources, from paired levels."""
    source_mv = np.asarray(source_mv, dtype=float)
    input_mv = np.asarray(input_mv, dtype=float)
    if source_mv.size < 2 or source_mv.shape != input_mv.shape:
        raise BenchError("the divider needs at least two paired levels")
    if not (np.all(np.isfinite(source_mv)) and np.all(np.isfinite(input_mv))):
        raise BenchError("a divider level is not a number")
    if np.ptp(source_mv) == 0:
        raise BenchError("the divider levels do not differ at the sources")
    ratio = float(np.polyfit(source_mv, input_mv, 1)[0])
    if not 0 < ratio <= 1:
        raise BenchError(f"divider {ratio:.4f} is not between 0 and 1")
    return ratio


# Deck writing

def pwl(points):
    return " ".join(f"{time:.4f}n {value}" for time, value in points)


def stepped(levels, start_ns, period_ns):
    """PWL points for a level that may change at the start of each cycle."""
    points = [(0.0, levels[0])]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            moment = start_ns + period_ns * index
            points.append((moment, levels[index - 1]))
            points.append((moment + EDGE_NS, levels[index]))
    return pwl(points)


def pulses(starts_ns, width_ns, low, high):
    points = [(0.0, low)]
    for start in starts_ns:
        points += [(start, low), (start + EDGE_NS, high), (start + width_ns, high),
                   (start + width_ns + EDGE_NS, low)]
    return pwl(points)


def select_sources(columns, start_ns=None, period_ns=None):
    """csel and csel_n sources that select columns[c] for reading from the start of cycle c."""
    start_ns = MEASURE_START_NS if start_ns is None else start_ns
    period_ns = MEASURE_PERIOD_NS if period_ns is None else period_ns
    if not columns or any(column not in range(COLUMNS) for column in columns):
        raise BenchError(f"columns {columns} are not all read-mux columns 0 to {COLUMNS - 1}")
    lines = []
    for line in range(COLUMNS):
        chosen = [int(column == line) for column in columns]
        for prefix, values in (("csel", chosen), ("csel_n", [1 - value for value in chosen])):
            if len(set(values)) == 1:
                level = f"{{vdd*{values[0]}}}"
            else:
                level = "pwl(" + stepped([f"{{vdd*{value}}}" for value in values], start_ns, period_ns) + ")"
            lines.append(f"v{prefix}{line} {prefix}_source{line} 0 {level}")
    return lines


def load_text(has_sense_column, has_bitcell=True):
    """Include the schematic sense column unless the netlist brings an extracted one, and the
    bit cell of the bitline load where the configuration does not list it as a cell."""
    lines = [] if has_sense_column else [f".include {SENSE_COLUMN}"]
    if not has_bitcell:
        lines.append(f".include {BITCELL}")
    return "\n".join(lines)


def calibration_sources(columns=None):
    columns = [0] * CALIBRATION_CYCLES if columns is None else columns
    if len(columns) != CALIBRATION_CYCLES:
        raise BenchError(f"{len(columns)} calibration columns for {CALIBRATION_CYCLES} cycles")
    clock_edges = [FIRST_RISE_NS + PERIOD_NS * cycle for cycle in range(CALIBRATION_CYCLES)]
    sae = pulses([edge + SAE_DELAY_NS for edge in clock_edges], PERIOD_NS / 2 - SAE_DELAY_NS, 0, "{vdd}")
    stop = FIRST_RISE_NS + PERIOD_NS * (CALIBRATION_CYCLES - 1) + PERIOD_NS / 2 + 2.0
    lines = [
        f"vclk clk_source 0 pulse(0 {{vdd}} {FIRST_RISE_NS - EDGE_NS / 2:g}n {EDGE_NS:g}n {EDGE_NS:g}n "
        f"{PERIOD_NS / 2 - EDGE_NS:g}n {PERIOD_NS:g}n)",
        "rclk clk_source clk 50",
        f"vreset reset_source 0 pwl(0 0 {RESET_RELEASE_NS:g}n 0 {RESET_RELEASE_NS + EDGE_NS:g}n {{vdd}})",
        "rreset reset_source rst_n 500",
        f"vsae sae_source 0 pwl({sae})",
        "vprecharge pre_source 0 0",
        "vround round_source 0 0",
        "vbl rbl_source 0 {vdd}",
        "vblb rblb_source 0 {vdd}",
        *select_sources(columns, FIRST_RISE_NS + SELECT_DELAY_NS, PERIOD_NS),
        "",
        "* controller in Icarus; only amplifier 0 sees a column, the other inputs stay low",
        "abridge_in [clk rst_n dout idle idle idle] "
        "[clk_digital rst_digital sa_digital0 sa_digital3 sa_digital2 sa_digital1] bridge_in",
        ".model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        "acontroller [clk_digital rst_digital sa_digital3 sa_digital2 sa_digital1 sa_digital0] "
        "[cal_mode_digital " + " ".join(f"trim_digital{bit}" for bit in reversed(range(16)))
        + " cal_done_digital] controller",
        f'.model controller d_cosim simulation="ivlng" sim_args=["{CONTROLLER}"] delay=1p',
        "abridge_out [trim_digital3 trim_digital2 trim_digital1 trim_digital0 cal_done_digital] "
        "[trim_gate3 trim_gate2 trim_gate1 trim_gate0 done_gate] bridge_out",
        ".model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p",
        "ridle idle 0 1k",
    ]
    return lines, stop, [PERIOD_NS * (CALIBRATION_CYCLES - 1) + FIRST_RISE_NS + PERIOD_NS / 2 + 1.5]


def noise_pwl(values_v):
    """PWL of a differential noise that takes values_v[c] for the decision of calibration cycle c."""
    points = [(0.0, f"{values_v[0]:.6e}")]
    for cycle in range(1, len(values_v)):
        moment = FIRST_RISE_NS + PERIOD_NS * cycle + SAE_DELAY_NS - NOISE_LEAD_NS
        points.append((moment, f"{values_v[cycle - 1]:.6e}"))
        points.append((moment + EDGE_NS, f"{values_v[cycle]:.6e}"))
    return pwl(points)


def with_noise(lines, values_v):
    """Calibration sources with half the differential noise in series with each bitline source."""
    quiet = {"vbl rbl_source 0 {vdd}": "rbl", "vblb rblb_source 0 {vdd}": "rblb"}
    if sorted(line for line in lines if line in quiet) != sorted(quiet):
        raise BenchError("calibration sources lack their two bitline sources")
    half = noise_pwl([0.5 * value for value in values_v])
    noisy = []
    for line in lines:
        if line not in quiet:
            noisy.append(line)
            continue
        bitline = quiet[line]
        noisy.append(line.replace(f"{bitline}_source", f"{bitline}_quiet"))
        if bitline == "rbl":
            noisy.append(f"vnoise_{bitline} {bitline}_source {bitline}_quiet pwl({half})")
        else:
            noisy.append(f"vnoise_{bitline} {bitline}_quiet {bitline}_source pwl({half})")
    return noisy


def divider_sources(column=0):
    """Precharge on as in a calibration cycle, SAE low, and a differential at the bitline sources
    of plus then minus DIVIDER_PROBE_MV, each held DIVIDER_HOLD_NS, through one column."""
    half = 0.5e-3 * DIVIDER_PROBE_MV
    levels = [(0.0, half), (DIVIDER_HOLD_NS, half), (DIVIDER_HOLD_NS + EDGE_NS, -half), (2 * DIVIDER_HOLD_NS, -half)]
    lines = [
        "vclk clk 0 0",
        "vreset rst_n 0 0",
        "vsae sae_source 0 0",
        "vprecharge pre_source 0 0",
        "vround round_source 0 0",
        "vbl rbl_source 0 pwl(" + pwl([(moment, f"{{vdd{value:+.7f}}}") for moment, value in levels]) + ")",
        "vblb rblb_source 0 pwl(" + pwl([(moment, f"{{vdd{-value:+.7f}}}") for moment, value in levels]) + ")",
        *select_sources([column]),
    ]
    for bit in (3, 2, 1, 0):
        lines += [f"vtrim{bit} trim_source{bit} 0 0", f"rtrim{bit} trim_source{bit} trim_gate{bit} 200"]
    lines.append("vdone done_gate 0 0")
    reads = [DIVIDER_HOLD_NS - 0.1, 2 * DIVIDER_HOLD_NS - 0.1]
    return lines, 2 * DIVIDER_HOLD_NS, reads, [DIVIDER_PROBE_MV, -DIVIDER_PROBE_MV]


def measurement_sources(cycles):
    """Cycles are (sign, magnitude, round_en, differential_mv) with an optional read-mux column,
    column 0 if absent. Precharge off, every bitline pair at VDD plus or minus half."""
    count = len(cycles)
    starts = [MEASURE_START_NS + MEASURE_PERIOD_NS * index for index in range(count)]
    sae = pulses([start + MEASURE_SAE_NS for start in starts], MEASURE_SAE_WIDTH_NS, 0, "{vdd}")
    stop = MEASURE_START_NS + MEASURE_PERIOD_NS * count + 0.2

    def levels(values):
        return stepped(values, MEASURE_START_NS, MEASURE_PERIOD_NS)

    half = [cycle[3] * 0.5e-3 for cycle in cycles]
    lines = [
        "vclk clk 0 0",
        "vreset rst_n 0 0",
        f"vsae sae_source 0 pwl({sae})",
        f"vprecharge pre_source 0 pwl(0 0 {MEASURE_START_NS - 0.3:g}n 0 {MEASURE_START_NS - 0.2:g}n {{vdd}})",
        "vround round_source 0 pwl(" + levels([f"{{vdd*{cycle[2]}}}" for cycle in cycles]) + ")",
        "vbl rbl_source 0 pwl(" + levels([f"{{vdd{value:+.7f}}}" for value in half]) + ")",
        "vblb rblb_source 0 pwl(" + levels([f"{{vdd{-value:+.7f}}}" for value in half]) + ")",
        *select_sources([cycle[4] if len(cycle) > 4 else 0 for cycle in cycles]),
        "",
        "* trim held by sources in place of the controller, through the same buffers",
    ]
    bits = {3: [cycle[0] for cycle in cycles]}
    for bit in range(3):
        bits[bit] = [(cycle[1] >> bit) & 1 for cycle in cycles]
    for bit in (3, 2, 1, 0):
        lines.append(f"vtrim{bit} trim_source{bit} 0 pwl(" + levels([f"{{vdd*{value}}}" for value in bits[bit]]) + ")")
        lines.append(f"rtrim{bit} trim_source{bit} trim_gate{bit} 200")
    lines.append("vdone done_gate 0 0")
    return lines, stop, [start + MEASURE_SAMPLE_NS for start in starts]


def latch_nodes(netlist_text):
    """Latch output nodes of the selected amplifier, flat in the extracted column."""
    if re.search(r"(?m)\bxsa_outp\b", netlist_text):
        return "xcolumn.xsa_outp", "xcolumn.xsa_outn"
    return "xcolumn.xsa.outp", "xcolumn.xsa.outn"


def deck(title, header, netlist, has_sense_column, sources, stop_ns, raw_name, has_bitcell=True,
         saved=("dout", "trim0", "trim1", "trim2", "trim3", "cal_done", "xcolumn.xsa.outp", "xcolumn.xsa.outn"),
         loaded=(0,)):
    text = TEMPLATE.read_text()
    if not text.startswith("*"):
        raise BenchError(f"{TEMPLATE}: no title line")
    text = text.split("\n", 1)[1]
    if not loaded or any(column not in range(COLUMNS) for column in loaded) or len(set(loaded)) != len(loaded):
        raise BenchError(f"cannot load columns {loaded}")
    cells = []
    for column in loaded:
        for row in range(ROWS):
            cells.append(f"xcell_c{column}_r{row} wbl{column} wblb{column} rbl{column} rblb{column} "
                         f"word_off word_off word_off vdd 0 bitcell")
    states = []
    for column in loaded:
        for row in range(ROWS):
            value = (row + column) % 2
            states.append(f".ic v(xcell_c{column}_r{row}.q)={{vdd*{value}}} "
                          f"v(xcell_c{column}_r{row}.qb)={{vdd*{1 - value}}}")
    replacements = {
        "TITLE": title,
        "HEADER": str(header),
        "NETLIST": str(netlist),
        "SENSE_COLUMN": load_text(has_sense_column, has_bitcell),
        "CELLS": "\n".join(cells),
        "STATES": "\n".join(states),
        "SOURCES": "\n".join(sources),
        "STOP": f"{stop_ns:.4f}n",
        "STEP": f"{TRAN_STEP_PS:g}p",
        "RAW": raw_name,
        "SAVED": " ".join(f"v({node})" for node in saved),
    }
    for key, value in replacements.items():
        text = text.replace("{{" + key + "}}", value)
    if "{{" in text:
        raise BenchError("template field left unfilled")
    return f"{title}\n{text}"


# Runs

def is_sample(header_text):
    """True for a mismatch sample, False for the nominal run, from the corner header's switch."""
    switches = re.findall(r"(?im)^\s*\.param\s+MC_MM_SWITCH\s*=\s*(\S*)", header_text)
    if len(switches) != 1 or switches[0] not in ("0", "1"):
        raise BenchError(f"header sets MC_MM_SWITCH to {switches}, not once to 0 or 1, "
                         "so the run is neither a known sample nor the nominal run")
    return switches[0] == "1"


def sweeps_steps(sample, setting):
    """Whether the run bisects every trim position: always on the nominal run, on a sample on request."""
    if setting not in (None, "", "0", "1"):
        raise BenchError(f"{SAMPLE_STEPS}={setting!r} is neither 0 nor 1")
    return not sample or setting == "1"


def mismatch_header(header, folder, seed):
    """A copy of the corner header that draws mismatch with a given seed."""
    text = Path(header).read_text()
    text, switches = re.subn(r"(?im)^(\.param\s+MC_MM_SWITCH\s*=\s*)\d+", r"\g<1>1", text)
    text, seeds = re.subn(r"(?im)^\.option\s+seed\s*=\s*\d+", f".option seed={seed}", text)
    if switches != 1 or seeds != 1:
        raise BenchError(f"{header}: no single mismatch switch and seed to set")
    path = Path(folder) / "header_seed.spice"
    path.write_text(text)
    return path


class Runner:
    def __init__(self, folder, header, netlist, vdd):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.vdd = vdd
        self.runs = 0
        netlist_text = self.netlist.read_text()
        self.has_sense_column = re.search(r"(?im)^\s*\.subckt\s+sense_column\b", netlist_text) is not None
        self.has_bitcell = re.search(r"(?im)^\s*\.subckt\s+bitcell\b", netlist_text) is not None
        self.latch_nodes = latch_nodes(netlist_text)
        self.noise_v = None
        prepare(self.folder)

    def run(self, name, sources, stop_ns, names, loaded=(0,)):
        self.runs += 1
        if self.runs > MAX_RUNS:
            raise BenchError(f"more than {MAX_RUNS} ngspice runs")
        raw = f"{name}.raw"
        text = deck(f"kabru-bank trim bench, {name}", self.header, self.netlist, self.has_sense_column,
                    sources, stop_ns, raw, self.has_bitcell, names, loaded)
        run_deck(self.folder, name, text, BenchError, raw=raw)
        return read_vectors(self.folder / raw, names, BenchError, label=name)

    def divider(self, column=0):
        """Share of a differential at the bitline sources that reaches sa_in - sa_inb in a calibration cycle."""
        sources, stop, reads, source_mv = divider_sources(column)
        names = ["xcolumn.sa_in", "xcolumn.sa_inb"]
        vectors = self.run("divider", sources, stop, names, (column,))
        time = vectors["time"]
        input_mv = [1e3 * (sample(time, vectors[names[0]], moment * 1e-9) - sample(time, vectors[names[1]], moment * 1e-9))
                    for moment in reads]
        return divider_ratio(source_mv, input_mv)

    def calibrate(self, columns=None):
        columns = [0] * CALIBRATION_CYCLES if columns is None else columns
        sources, stop, (read_ns,) = calibration_sources(columns)
        if self.noise_v is not None:
            sources = with_noise(sources, self.noise_v)
        vectors = self.run("calibration", sources, stop, ["trim0", "trim1", "trim2", "trim3", "cal_done", "dout"],
                           tuple(sorted(set(columns))))
        time = vectors["time"]
        if decision(sample(time, vectors["cal_done"], read_ns * 1e-9), self.vdd) != 1:
            raise BenchError("cal_done never rose")
        levels = [sample(time, vectors[f"trim{bit}"], read_ns * 1e-9) for bit in (3, 2, 1, 0)]
        first_ns = FIRST_RISE_NS + PERIOD_NS * FIRST_DECISION_CYCLE + PERIOD_NS / 2 - 0.1
        first = decision(sample(time, vectors["dout"], first_ns * 1e-9), self.vdd, allow_undecided=True)
        return code_bits(levels, self.vdd), first

    def measure(self, name, cycles):
        """Decisions of cycles of (sign, magnitude, round_en, differential_mv[, column]), one run a column."""
        groups = {}
        for index, cycle in enumerate(cycles):
            groups.setdefault(cycle[4] if len(cycle) > 4 else 0, []).append(index)
        decisions = [None] * len(cycles)
        for column, indices in sorted(groups.items()):
            label = name if len(groups) == 1 else f"{name}_column{column}"
            for index, decided in zip(indices, self.measure_column(label, column, [cycles[i] for i in indices])):
                decisions[index] = decided
        return decisions

    def measure_column(self, name, column, cycles):
        # Lead with decided cycles at trim zero and drop them, because the first decisions after
        # the operating point came out up to 2 mV away from the same probe later in the run.
        warm_up = [(*cycle[:4], column) for cycle in WARM_UP_CYCLES]
        sources, stop, reads = measurement_sources([*warm_up, *[(*cycle[:4], column) for cycle in cycles]])
        outp, outn = self.latch_nodes
        vectors = self.run(name, sources, stop, ["dout", outp, outn], (column,))
        time = vectors["time"]
        return [latched(sample(time, vectors[outp], moment * 1e-9), sample(time, vectors[outn], moment * 1e-9),
                        sample(time, vectors["dout"], moment * 1e-9), self.vdd)
                for moment in reads[len(WARM_UP_CYCLES):]]

    def bisect(self, searches, label):
        for round_index in range(MAX_ROUNDS + MAX_WIDENINGS + 1):
            cycles, owners = [], []
            for search in searches:
                for probe in search.probes():
                    cycles.append((search.sign, search.magnitude, search.round_en, probe, search.column))
                    owners.append((search, probe))
            if not cycles:
                return
            print(f"{label} round {round_index}: {len(cycles)} decisions", file=sys.stderr, flush=True)
            results = {id(search): [] for search in searches}
            for (search, probe), decided in zip(owners, self.measure(f"{label}_{round_index}", cycles)):
                results[id(search)].append((probe, decided))
            for search in searches:
                if results[id(search)]:
                    search.record(results[id(search)])
        raise BenchError(f"{label}: searches unfinished after the round limit")


def main():
    try:
        header, netlist, folder, vdd = bench_environment()
    except (KeyError, ValueError) as error:
        print(f"trim: environment incomplete ({error})", file=sys.stderr)
        return 2
    if not CONTROLLER.is_file():
        print(f"trim: {CONTROLLER} is missing, run make cosim", file=sys.stderr)
        return 2

    try:
        # tell a sample from the nominal run before any header is replaced
        sample = is_sample(Path(header).read_text())
        steps = sweeps_steps(sample, os.environ.get(SAMPLE_STEPS))
        print(f"{'mismatch sample' if sample else 'nominal run'}, "
              f"{'every trim position' if steps else 'no inner trim positions'}", file=sys.stderr)

        # one chosen mismatch draw in place of the one signoff passes
        seed = os.environ.get("TRIM_MISMATCH_SEED")
        if seed is not None:
            if not seed.isdigit():
                raise BenchError(f"TRIM_MISMATCH_SEED={seed!r} is not a seed")
            header = mismatch_header(header, folder, int(seed))
            print(f"mismatch seed {seed} from TRIM_MISMATCH_SEED", file=sys.stderr)
        runner = Runner(folder, header, netlist, vdd)

        # the column of each calibration cycle, and the one of the first decision for the
        # thresholds before trim
        columns = calibration_columns(os.environ.get(CALIBRATION_COLUMNS))
        reference = columns[FIRST_DECISION_CYCLE]
        print(f"calibration through columns {' '.join(str(column) for column in columns)}", file=sys.stderr)

        # draw the calibration noise, on request
        noise_uv = noise_setting(os.environ.get(NOISE))
        if noise_uv is not None:
            divider = runner.divider(reference)
            seed = noise_seed(Path(header).read_text(), sample)
            runner.noise_v = noise_values(CALIBRATION_CYCLES, 1e-6 * noise_uv / divider, seed)
            print(f"calibration noise from {NOISE}: {noise_uv:.1f} uV rms at sa_in - sa_inb (an estimate), "
                  f"divider {divider:.4f}, {noise_uv / divider:.1f} uV rms at the sources, seed {seed}",
                  file=sys.stderr)
            print("calibration noise at sa_in - sa_inb by cycle (uV): "
                  + " ".join(f"{1e6 * divider * value:+.1f}" for value in runner.noise_v), file=sys.stderr)

        # calibrate with the controller
        (sign, magnitude), first = runner.calibrate(columns)
        print(f"controller code: sign {sign}, magnitude {magnitude}, first decision {first}", file=sys.stderr)

        # find thresholds at trim zero, at the final code through every column, and at full trim
        # against the offset
        before = Search("before", 0, 0, 0, -BEFORE_SPAN_MV, BEFORE_SPAN_MV, column=reference)
        afters = {column: Search(f"after_column{column}", sign, magnitude, 1, -AFTER_SPAN_MV, AFTER_SPAN_MV,
                                 AFTER_RESOLUTION_MV, column=column)
                  for column in range(COLUMNS)}
        ends = {position: Search(f"code{position:+d}", int(position > 0), abs(position), 0,
                                 -1.5 * BEFORE_SPAN_MV, 1.5 * BEFORE_SPAN_MV, column=reference)
                for position in (-MAGNITUDE_MAX, MAGNITUDE_MAX)}
        runner.bisect([before, *afters.values(), *ends.values()], "first")

        # the first decision at zero input must agree with the sign of the offset
        # Calibration noise may turn the first decision near threshold, so allow four sigma of it.
        margin_mv = 0.0 if noise_uv is None else 4e-3 * noise_uv
        check_first_decision(first, before.threshold, 1.0 + margin_mv)

        # bisect the other trim positions from the average step, on the runs that judge the step
        average = (ends[MAGNITUDE_MAX].threshold - ends[-MAGNITUDE_MAX].threshold) / (2 * MAGNITUDE_MAX)
        inner = {}
        for position in range(-MAGNITUDE_MAX + 1, MAGNITUDE_MAX):
            if position == 0 or not steps:
                continue
            guess = before.threshold + average * position
            inner[position] = Search(f"code{position:+d}", int(position > 0), abs(position), 0,
                                     guess - 0.5 * abs(average), guess + 0.5 * abs(average), column=reference)
        # full trim with rounding against the measured offset, for the range
        against = int(average * before.threshold < 0)
        guess = before.threshold + average * (MAGNITUDE_MAX + 0.5) * (1 if against else -1)
        full = Search("full", against, MAGNITUDE_MAX, 1, guess - abs(average), guess + abs(average),
                      column=reference)
        runner.bisect([*inner.values(), full], "steps" if steps else "full")
        offsets = {0: before.threshold, **{key: value.threshold for key, value in ends.items()},
                   **{key: value.threshold for key, value in inner.items()}}

        # list the thresholds taken from an unresolved band
        for search in [before, *afters.values(), *ends.values(), *inner.values(), full]:
            if search.band is not None:
                print(f"{search.name}: unresolved between {search.band[0]:.2f} and {search.band[1]:.2f} mV",
                      file=sys.stderr)
    except BenchError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    print(f"ngspice runs: {runner.runs}", file=sys.stderr)
    for position in sorted(offsets):
        print(f"threshold at trim {position:+d}: {offsets[position]:.2f} mV", file=sys.stderr)
    for column, after in afters.items():
        print(f"threshold after trim through column {column}: {after.threshold:.2f} mV", file=sys.stderr)
    print(f"threshold at full trim {full.threshold:.2f} mV", file=sys.stderr)
    print(f"offset_before_mv={abs(before.threshold):.3f}")
    # a threshold from an unresolved band counts at the unfavourable edge of that band
    spreads = {0: before.spread, **{key: value.spread for key, value in ends.items()},
               **{key: value.spread for key, value in inner.items()}}
    try:
        column, worst = worst_column({column: residue(after.threshold) + after.spread
                                      for column, after in afters.items()})
    except BenchError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"largest offset after trim through column {column}", file=sys.stderr)
    print(f"offset_after_mv={worst:.3f}")
    print(f"cover_mv={cover(before.threshold, full.threshold) - before.spread - full.spread:.3f}")
    if steps:
        print(f"step_mv={largest_step(offsets, spreads):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
