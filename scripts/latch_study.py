#!/usr/bin/env python3
# Latch resolution study decks
import argparse
import concurrent.futures
import pathlib
import re
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "circuits" / "sense_amp.spice"

PERIOD_NS = 10.0
SAE_DELAY_NS = 1.0
SAE_HIGH_NS = 6.0
EDGE_NS = 0.1
CYCLES = 2
KICK_DELAY_NS = 0.2
PFET_SHIFT = 0.0
BISECTIONS = 7
TRIM_PINS = "0 0 0 0"

LATCH = {
    "xlnp": "nfet", "xlnn": "nfet", "xlpp": "pfet", "xlpn": "pfet",
}
MODEL = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
QUANTITIES = ("id", "gm", "gds", "vth", "vgs", "vds", "vdsat", "cgg", "cdd")


def set_parameter(line, name, value):
    return re.sub(rf"\b{name}=[0-9.]+", f"{name}={value}", line)


def resize(text, instances, **parameters):
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in instances:
            for name, value in parameters.items():
                line = set_parameter(line, name, value)
        lines.append(line)
    return "\n".join(lines)


def retype(text, instances, suffix):
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] in instances:
            line = re.sub(r"(sky130_fd_pr__[np]fet_01v8)\b", r"\1" + suffix, line)
        lines.append(line)
    return "\n".join(lines)


def add_before_ends(text, extra):
    return text.replace("\n.ends", "\n" + extra + "\n.ends", 1)


NFETS = ("xlnp", "xlnn")
PFETS = ("xlpp", "xlpn")

# pull-down pair on the outputs, gated by a pulse shortly after SAE rises
PULL_DOWN = """* outputs pulled down together, then released
xkdp outp kick vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xkdn outn kick vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58"""


def variant_text(name, text):
    if name == "base":
        return text
    if name == "nfet_l015":
        return resize(text, NFETS, l=0.15)
    if name == "pfet_l015":
        return resize(text, PFETS, l=0.15)
    if name == "both_l015":
        return resize(text, NFETS + PFETS, l=0.15)
    if name == "latch_half":
        return resize(text, NFETS + PFETS, w=5.04, ad=1.462, **{"as": 1.462}, pd=10.92, ps=10.92)
    if name == "tail_12":
        return resize(text, ("xtail",), w=12, ad=3.48, **{"as": 3.48}, pd=24.58, ps=24.58)
    if name == "pfet_lvt":
        return retype(resize(text, PFETS, l=0.35), PFETS, "_lvt")
    if name == "both_lvt":
        return retype(retype(resize(text, PFETS, l=0.35), PFETS, "_lvt"), NFETS, "_lvt")
    if name.startswith("pull_down"):
        text = text.replace(".subckt sense_amp sa_in sa_inb sae", ".subckt sense_amp sa_in sa_inb sae kick", 1)
        width = {"pull_down": 2, "pull_down_084": 0.84, "pull_down_042": 0.42}[name]
        return add_before_ends(text, resize(PULL_DOWN, ("xkdp", "xkdn"), w=width))
    raise SystemExit(f"unknown variant {name}")


def device_model(name, instance):
    kind = LATCH[instance]
    if EXTRACTED:
        text = EXTRACTED.read_text()
        lvt = kind == "pfet" and "pfet_01v8_lvt" in text
        return f"m.xcolumn.{latch_fingers(text)[instance]}.m{MODEL[kind]}{'_lvt' if lvt else ''}"
    model = MODEL[kind]
    if (name in ("pfet_lvt", "both_lvt") and kind == "pfet") or (name == "both_lvt" and kind == "nfet"):
        model += "_lvt"
    return f"m.x1.{instance}.m{model}"


# gate and drain of each latch device, as the extracted column names them
LATCH_NETS = {"xlnp": ("nfet", "xsa_outp", "xsa_outn"), "xlnn": ("nfet", "xsa_outn", "xsa_outp"),
              "xlpp": ("pfet", "xsa_outp", "xsa_outn"), "xlpn": ("pfet", "xsa_outn", "xsa_outp")}


def latch_fingers(text):
    """The first extracted finger of each latch device, found by its type, gate and drain."""
    fingers = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("X"):
            continue
        drain, gate, source = words[1:4]
        for instance, (kind, gate_net, drain_net) in LATCH_NETS.items():
            if instance not in fingers and words[5] == MODEL[kind] and gate == gate_net \
                    and drain_net in (drain, source):
                fingers[instance] = words[0]
    missing = sorted(set(LATCH_NETS) - set(fingers))
    if missing:
        raise SystemExit(f"no extracted finger of {', '.join(missing)}")
    return fingers

COLUMN = """* extracted sense column, column 0 selected, precharge and write path off
xcolumn rbl0 rbl1 rbl2 rbl3 rblb0 rblb1 rblb2 rblb3 wbl0 wbl1 wbl2 wbl3 wblb0 wblb1 wblb2 wblb3
+ csel0 csel1 csel2 csel3 csel_n0 csel_n1 csel_n2 csel_n3 pre_n wen din sae 0 0 0 0 0 dout vdd 0 sense_column
vselect select_on 0 {vdd}
rcsel0 select_on csel0 500
rcsel_n1 select_on csel_n1 500
rcsel_n2 select_on csel_n2 500
rcsel_n3 select_on csel_n3 500
rcsel_n0 0 csel_n0 500
rcsel1 0 csel1 500
rcsel2 0 csel2 500
rcsel3 0 csel3 500
rwen 0 wen 500
rdin 0 din 500
rpre select_on pre_n 500
rrbl1 select_on rbl1 1k
rrbl2 select_on rbl2 1k
rrbl3 select_on rbl3 1k
rrblb1 select_on rblb1 1k
rrblb2 select_on rblb2 1k
rrblb3 select_on rblb3 1k
rwbl0 select_on wbl0 1k
rwbl1 select_on wbl1 1k
rwbl2 select_on wbl2 1k
rwbl3 select_on wbl3 1k
rwblb0 select_on wblb0 1k
rwblb1 select_on wblb1 1k
rwblb2 select_on wblb2 1k
rwblb3 select_on wblb3 1k
rin in_source rbl0 1k
rinb inb_source rblb0 1k"""
EXTRACTED = None

# the extracted wiring of the drawn column split by neighbour, rounded to 0.1 fF
COUPLED_WIRING = """* drawn column wiring with its coupling
cwpn outp outn 10.2f
cwpin outp intn 5.7f
cwnip outn intp 5.7f
cwpip outp intp 1.6f
cwnin outn intn 1.6f
cwii intp intn 6.6f
cwop outp vss 15.2f
cwon outn vss 15.2f
cwsp sa_in outp 3.0f
cwsn sa_inb outn 3.0f
cwsx sa_in outn 0.7f
cwsy sa_inb outp 0.7f
cwgp sae intp 3.7f
cwgn sae intn 3.7f
cwip intp vss 11.0f
cwin intn vss 11.0f"""
COUPLED = None
PRIOR = -1


def ground_couplings(text, names):
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words[0] in names:
            lines.append(f"{words[0]}a {words[1]} vss {words[3]}")
            lines.append(f"{words[0]}b {words[2]} vss {words[3]}")
        else:
            lines.append(line)
    return "\n".join(lines)


def shift_pfet(text, millivolts):
    # move the gate of xlpp by a source to stand for a threshold mismatch
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == "xlpp":
            line = line.replace("xlpp outn outp vdd", "xlpp outn outp_shift vdd", 1)
        lines.append(line)
    return add_before_ends("\n".join(lines), f"vshift outp_shift outp {millivolts / 1000:g}")


def deck(name, header, variant, millivolts, int_cap, out_cap):
    if EXTRACTED:
        text = f".include {EXTRACTED}"
    else:
        text = variant_text(variant, SCHEMATIC.read_text())
        if PFET_SHIFT:
            text = shift_pfet(text, PFET_SHIFT)
        if COUPLED:
            text = add_before_ends(text, COUPLED)
        else:
            text = add_before_ends(text, f"* drawn column wiring\ncwip intp vss {int_cap}f\ncwin intn vss {int_cap}f\n"
                                         f"cwop outp vss {out_cap}f\ncwon outn vss {out_cap}f")
    kick = " kick" if variant.startswith("pull_down") else ""
    half = millivolts / 2000.0

    # SAE pulses, first cycle resolves 10 mV of the opposite sign (or the same with --prior-same)
    sae = []
    for cycle in range(CYCLES):
        start = cycle * PERIOD_NS + SAE_DELAY_NS
        sae.append(f"{start:g}n 0 {start + EDGE_NS:g}n {{vdd}} {start + SAE_HIGH_NS:g}n {{vdd}} "
                   f"{start + SAE_HIGH_NS + EDGE_NS:g}n 0")
    steps = [PRIOR * np.sign(millivolts) * 0.005, half]
    inputs = []
    for cycle, value in enumerate(steps):
        at = cycle * PERIOD_NS
        inputs.append((at, value))
    def level(sign):
        points = [f"0 {{vdd{sign * inputs[0][1]:+.7f}}}"]
        for (_, before), (at, value) in zip(inputs, inputs[1:]):
            points.append(f"{at:g}n {{vdd{sign * before:+.7f}}} {at + 0.05:g}n {{vdd{sign * value:+.7f}}}")
        return " ".join(points)

    lines = [f"* latch study {name}", f".include {header}", text, "",
             "vsupply vdd 0 {vdd}",
             f"vin in_source 0 pwl({level(1)})",
             f"vinb inb_source 0 pwl({level(-1)})",
             *(COLUMN.splitlines() if EXTRACTED else ["rin in_source sa_in 1k", "rinb inb_source sa_inb 1k"]),
             f"vsae sae_source 0 pwl(0 0 {' '.join(sae)})",
             "rsae sae_source sae 200",
             *([] if EXTRACTED else [f"x1 sa_in sa_inb sae{kick} {TRIM_PINS} 0 dout vdd 0 sense_amp"]),
             "cdout dout 0 20f"]
    if kick:
        pulses = []
        for cycle in range(CYCLES):
            start = cycle * PERIOD_NS + SAE_DELAY_NS + KICK_DELAY_NS
            pulses.append(f"{start:g}n 0 {start + 0.05:g}n {{vdd}} {start + 0.35:g}n {{vdd}} {start + 0.4:g}n 0")
        lines.append(f"vkick kick 0 pwl(0 0 {' '.join(pulses)})")
    probes = []
    for instance in LATCH:
        for quantity in QUANTITIES:
            probes.append(f"@{device_model(variant, instance)}[{quantity}]")
    nodes = " ".join(f"v({node(label)})" for label in ("outp", "outn", "intp", "intn", "tail"))
    input_nodes = "v(xcolumn.sa_in) v(xcolumn.sa_inb)" if EXTRACTED else "v(sa_in) v(sa_inb)"
    nodes = "v(sae) " + nodes + " v(dout) i(vsupply) " + input_nodes
    lines += [".options klu reltol=1e-4",
              ".control", "set num_threads=1", f"save {nodes} {' '.join(probes)}",
              f"tran 2p {CYCLES * PERIOD_NS:g}n 0 5p",
              "set wr_singlescale", "set wr_vecnames", "option numdgt=7",
              f"wrdata {name}.txt {nodes} {' '.join(probes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def swap_extracted_pfets(source, target, kind):
    # change the latch pfet fingers of an extracted column, wiring as drawn
    lines, count = [], 0
    for line in pathlib.Path(source).read_text().splitlines():
        words = line.split()
        if (len(words) > 5 and words[5] == "sky130_fd_pr__pfet_01v8" and " l=0.3" in line
                and {"xsa_outp", "xsa_outn", "vdd"} <= set(words[1:4])):
            count += 1
            if kind == "lvt":
                line = line.replace("sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_lvt").replace(" l=0.3", " l=0.35")
            else:
                line = line.replace(" l=0.3", " l=0.15")
        lines.append(line)
    if count != 16:
        raise SystemExit(f"expected 16 latch pfet fingers in {source}, found {count}")
    pathlib.Path(target).write_text("\n".join(lines) + "\n")


def node(label):
    return f"xcolumn.xsa_{label}" if EXTRACTED else f"x1.{label}"


def run(folder, name, text, reuse=False):
    path = folder / f"{name}.sp"
    table = folder / f"{name}.txt"
    if reuse and table.exists() and path.exists() and path.read_text() == text:
        return load(table)
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=1800)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not table.exists():
        raise RuntimeError(f"{name}: ngspice failed, see {folder / (name + '.log')}")
    return load(table)


def load(table):
    with open(table) as handle:
        names = handle.readline().split()
    names = [column.replace("xcolumn.xsa_", "x1.").replace("xcolumn.sa_", "sa_") for column in names]
    data = np.loadtxt(table, skiprows=1, ndmin=2)
    # fail on a table whose rows do not match its header, since a short header would shift every name
    if data.shape[0] < 2 or data.shape[1] != len(names):
        raise ValueError(f"{table}: {data.shape[0]} rows of {data.shape[1]} columns under {len(names)} names")
    return {column: data[:, index] for index, column in enumerate(names)}


def resolve_ns(wave, vdd):
    time = wave["time"]
    sae = wave["v(sae)"]
    split = np.abs(wave["v(x1.outp)"] - wave["v(x1.outn)"])
    start = (CYCLES - 1) * PERIOD_NS * 1e-9
    rising = np.nonzero((time > start) & (sae > vdd / 2))[0][0]
    end = start + (SAE_DELAY_NS + SAE_HIGH_NS) * 1e-9
    after = np.nonzero((time > time[rising]) & (time < end) & (split > vdd / 2))[0]
    if len(after) == 0:
        return None, time[rising]
    return (time[after[0]] - time[rising]) * 1e9, time[rising]


def probe(wave, variant, at):
    index = np.searchsorted(wave["time"], at)
    figures = {node: wave[node][index] for node in ("v(x1.outp)", "v(x1.outn)", "v(x1.intp)", "v(x1.intn)", "v(x1.tail)")}
    for instance in LATCH:
        for quantity in QUANTITIES:
            figures[f"{instance}.{quantity}"] = wave[f"@{device_model(variant, instance)}[{quantity}]"][index]
    return figures


def kickback_mv(wave, t_sae, millivolts):
    # largest departure of the input difference from the applied one, SAE high
    time = wave["time"]
    window = (time > t_sae - 0.1e-9) & (time < t_sae + SAE_HIGH_NS * 1e-9)
    difference = (wave["v(sa_in)"] - wave["v(sa_inb)"])[window] * 1e3
    return np.max(np.abs(difference - millivolts))


def supply_charge_fc(wave, t_sae):
    # charge drawn from the supply over one cycle of the second decision
    time = wave["time"]
    window = (time > t_sae - 0.5e-9) & (time < t_sae + (PERIOD_NS - 0.6) * 1e-9)
    return -np.trapezoid(wave["i(vsupply)"][window], time[window]) * 1e15


def growth_ns(wave, vdd, t_sae):
    # fit the exponential growth of the output split between 20 mV and vdd/4
    time = wave["time"]
    split = np.abs(wave["v(x1.outp)"] - wave["v(x1.outn)"])
    crossing = np.nonzero((time > t_sae) & (split > vdd / 4))[0]
    stop = time[crossing[0]] if len(crossing) else t_sae + SAE_HIGH_NS * 1e-9
    window = (time > t_sae + 0.2e-9) & (time < stop) & (split > 0.02)
    if window.sum() < 5:
        return None
    slope = np.polyfit(time[window], np.log(split[window]), 1)[0]
    return 1e9 / slope


def bisect(folder, corner, header, vdd, variant, arguments):
    low, high = -10.0, 10.0
    for step in range(BISECTIONS):
        middle = (low + high) / 2
        name = f"{variant}_{corner}_bisect{step}"
        wave = run(folder, name, deck(name, header, variant, middle, arguments.int_cap, arguments.out_cap))
        _, t_sae = resolve_ns(wave, vdd)
        end = np.searchsorted(wave["time"], t_sae + (SAE_HIGH_NS - 0.2) * 1e-9)
        if wave["v(x1.outp)"][end] > wave["v(x1.outn)"][end]:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def thresholds(arguments, variants, folder):
    # bounded bisection, seven steps from 20 mV, so about 0.16 mV
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.j) as pool:
        for entry in arguments.header:
            corner, header = entry.split("=", 1)
            vdd = float(re.search(r"\.param vdd=([0-9.]+)", pathlib.Path(header).read_text()).group(1))
            for variant in variants:
                jobs[(variant, corner)] = pool.submit(bisect, folder, corner, pathlib.Path(header).resolve(), vdd,
                                                      variant, arguments)
        for (variant, corner), future in jobs.items():
            print(f"{variant:12s} {corner:8s} pfet shift {PFET_SHIFT:+.1f} mV  threshold {future.result():+.2f} mV",
                  flush=True)
    return 0


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--header", action="append", required=True, help="CORNER=header.spice")
    parser.add_argument("--variant", action="append", default=None)
    parser.add_argument("--mv", action="append", type=float, default=None)
    parser.add_argument("--int-cap", type=float, default=36.0)
    parser.add_argument("--out-cap", type=float, default=37.0)
    parser.add_argument("--out", required=True)
    parser.add_argument("--probe", action="store_true")
    parser.add_argument("--pfet-shift", type=float, default=0.0, help="gate offset on xlpp (mV)")
    parser.add_argument("--threshold", action="store_true", help="bisect the input that flips the decision")
    parser.add_argument("--trim-plus-one", action="store_true", help="trim code +1 (trim0 and trim3 set)")
    parser.add_argument("--kick-delay", type=float, default=0.2, help="pull-down pulse start after SAE (ns)")
    parser.add_argument("--reuse", action="store_true", help="keep the results of an identical deck already run")
    parser.add_argument("--prior-same", action="store_true", help="first cycle resolves the same sign, not the opposite")
    parser.add_argument("--coupled", action="store_true", help="split the wiring by neighbour as extracted")
    parser.add_argument("--ground", action="append", help="coupling capacitor to split into two to vss")
    parser.add_argument("--extracted", help="cells.spice of a trim run, to simulate the drawn column")
    parser.add_argument("--extracted-pfet", choices=("lvt", "l015"), help="latch pfets of the extracted column changed")
    parser.add_argument("-j", type=int, default=2)
    arguments = parser.parse_args()
    variants = arguments.variant or ["base"]
    global EXTRACTED, COUPLED, PRIOR, KICK_DELAY_NS, PFET_SHIFT
    PFET_SHIFT = arguments.pfet_shift
    global TRIM_PINS
    if arguments.trim_plus_one:
        TRIM_PINS = "vdd 0 0 vdd"
    KICK_DELAY_NS = arguments.kick_delay
    if arguments.prior_same:
        PRIOR = 1
    if arguments.coupled:
        COUPLED = ground_couplings(COUPLED_WIRING, arguments.ground or [])
    if arguments.extracted:
        EXTRACTED = pathlib.Path(arguments.extracted).resolve()
        variants = [arguments.variant[0] if arguments.variant else "extracted"]
    millivolts = arguments.mv or [1.0, -1.0]
    folder = pathlib.Path(arguments.out).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if arguments.extracted and arguments.extracted_pfet:
        EXTRACTED = folder / f"cells_pfet_{arguments.extracted_pfet}.spice"
        swap_extracted_pfets(arguments.extracted, EXTRACTED, arguments.extracted_pfet)

    if arguments.threshold:
        return thresholds(arguments, variants, folder)

    # build every deck
    jobs = {}
    for entry in arguments.header:
        corner, header = entry.split("=", 1)
        vdd = float(re.search(r"\.param vdd=([0-9.]+)", pathlib.Path(header).read_text()).group(1))
        for variant in variants:
            for value in millivolts:
                name = f"{variant}_{corner}_{value:+g}mv".replace("+", "p").replace("-", "m").replace(".", "_")
                jobs[name] = (corner, vdd, variant, value,
                              deck(name, pathlib.Path(header).resolve(), variant, value,
                                   arguments.int_cap, arguments.out_cap))

    # run two at a time
    print(f"running {len(jobs)} decks in {folder}", flush=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.j) as pool:
        futures = {name: pool.submit(run, folder, name, job[4], arguments.reuse) for name, job in jobs.items()}
        for name, job in jobs.items():
            corner, vdd, variant, value, _ = job
            try:
                wave = futures[name].result()
            except RuntimeError as error:
                print(f"FAIL {error}", flush=True)
                continue
            resolved, t_sae = resolve_ns(wave, vdd)
            tau = growth_ns(wave, vdd, t_sae)
            dout = wave["v(dout)"][-1] > vdd / 2
            end = np.searchsorted(wave["time"], t_sae + (SAE_HIGH_NS - 0.2) * 1e-9)
            split_end = wave["v(x1.outp)"][end] - wave["v(x1.outn)"][end]
            kick = kickback_mv(wave, t_sae, value)
            charge = supply_charge_fc(wave, t_sae)
            text = "unresolved" if resolved is None else f"{resolved:.3f} ns"
            tau_text = "none" if tau is None else f"{tau:.3f} ns"
            print(f"{variant:12s} {corner:8s} {value:+5.2f} mV  resolve {text:12s} growth tau {tau_text:10s} "
                  f"dout {int(dout)} split at SAE fall {split_end:+.3f} V kickback {kick:.2f} mV charge {charge:.0f} fC",
                  flush=True)
            if arguments.probe:
                for offset in (0.5, 1.0, 2.0, 3.0, 4.5):
                    figures = probe(wave, variant, t_sae + offset * 1e-9)
                    print(f"  at SAE + {offset} ns: " + " ".join(f"{key}={val:.4g}" for key, val in figures.items()),
                          flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
