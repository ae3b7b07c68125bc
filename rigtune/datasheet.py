import argparse
import csv
import json
import re
import subprocess
import tomllib
from pathlib import Path

import numpy as np

from .noise import noise_factor
from .sparam import four_port, loaded_figures, mixed_mode
from .spicedata import MeasurementError, main_guard, read_wrdata, scale
from .twotone import last_periods

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
DRAWN = ("lna_match", "lna_cancel", "lna_through", "bias_ref", "replica_cm")
FIGURE = re.compile(r"^\s*([a-z]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")

# figures of the model bench that stand beside a row's own
MODEL_FIGURES = {
    "iip3": ("iip3_model_dbm", "95/105 MHz"),
    "function": ("gain_model_db", "two-tone gain"),
    "function_typical": ("gain_model_db", "two-tone gain"),
    "noise_figure": ("nf_model_db", "at 100 MHz only"),
}

PINS = [
    ("inp, inn", "input", "RF input, differential, 100 ohm. Self-biased at {vcm_in}; AC-couple the source through 330 pF a side"),
    ("outp, outn", "output", "RF output, differential, into the passive mixer (1 kohm and 1 pF a side on the bench). "
                             "Common mode {vcm_out} (0.35 vdd), held by the replica loop"),
    ("en", "input", "enable, static CMOS level: vdd on, 0 V off"),
    ("lg", "input", "low gain, static CMOS level: vdd switches in the gain step's shunt (about 6 dB less gain), 0 V is the main mode of every other figure"),
    ("ltp, ltn", "output", "loop-through output, differential, into 100 ohm AC-coupled. Common mode near 0.35 vdd with lten high, "
                           "pulled to vdd with lten low"),
    ("lten", "input", "loop-through enable, static CMOS level: vdd turns lna_through on, 0 V turns it off. Hold it low when "
                      "the loop-through is not used; every figure outside the loop-through section is with lten low"),
    ("trim2, trim1, trim0", "input", "bias trim of the cancelling stage (M3 and M5 currents), static CMOS levels. "
                                      "Code 0 gives 80% and each LSB adds 5%; mid code 4 (trim2 high) gives 100% and is the code of every figure here"),
    ("vdd", "supply", "1.2 V, 1.08 to 1.32 V"),
    ("vss", "ground", "0 V, also the substrate"),
]

DIAGRAM = """\
             lna_match                         lna_cancel
inp --X--+-> M1, M2 inverter, R_F Y-X --Y--> C4 -> M4 follower (drain on vdd) --+
         |                                                                     +--O--> outp
         +-----------------------------> C3 -> M3 common source to vss  -------+
         +-----------------------------> C5 -> M5 common source from vdd -------+
                                          (mirror image for inn, outn)

X, Y, lten --> lna_through, a 0.4-scale copy of lna_cancel --> ltp, ltn
en, trim2..0 --> bias_ref --ibp2, ibn3, ibn4, ibota--> replica_cm --vbp2, vbn3, vbp5, vbn4, win--> the stages"""


def spec_rows(root):
    rows = []
    for name in ("signoff/rigtune.limits.toml", "signoff/rigtune.toml"):
        rows += tomllib.loads((root / name).read_text()).get("spec", [])
    return {row["name"]: row for row in rows}


def run_figures(run):
    """Every 'name = number' that the runs in run/spec printed, by bench and run folder."""
    figures = {}
    spec = run / "spec"
    if not spec.is_dir():
        raise MeasurementError(f"{spec}: no runs")
    for folder in spec.glob("*/*"):
        if not folder.is_dir():
            continue
        found = {}
        for log in ("run.log", "post.log", "command.log"):
            path = folder / log
            if path.is_file():
                for line in path.read_text(errors="replace").splitlines():
                    match = FIGURE.match(line)
                    if match:
                        found[match.group(1)] = float(match.group(2))
        figures[(folder.parent.name, folder.name)] = found
    return figures


def signoff_values(run):
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise MeasurementError(f"{path}: missing; run make signoff first")
    values = {}
    with open(path) as handle:
        for record in csv.DictReader(handle):
            values[(record["row"], record["where"])] = float(record["value"])
    return values


def number(value):
    if value is None:
        return "not run"
    if isinstance(value, str):
        return value
    return f"{value:.4g}" if abs(value) < 1000 else f"{value:,.0f}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def margin(row, value):
    if value is None:
        return None
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    return min(margins)


def run_place(row, corner):
    """The signoff run's name for a row's corner, with its at setting if it has one, and the run folder's."""
    at = row.get("at", {})
    if not at:
        return corner, corner
    if len(at) != 1 or isinstance(next(iter(at.values())), list):
        raise MeasurementError(f"row {row['name']}: the datasheet takes one at setting a row")
    (key, value), = at.items()
    return f"{corner} {key}={value:g}", f"{corner}_{key}_{value:g}"


def corner_table(rows, values, schematic, extracted):
    lines = ["| row | corner | extracted | schematic | model | limit | margin, extracted |",
             "|---|---|---|---|---|---|---|"]
    for name, row in rows.items():
        if row.get("samples") or row.get("stretch"):
            continue
        bench, figure = row["figure"].split(".")
        model_figure = MODEL_FIGURES.get(name)
        for corner in row.get("corners", CORNERS):
            where, folder = run_place(row, corner)
            value = values.get((name, where))
            sch = schematic.get((bench, folder), {}).get(figure) if schematic is not None else None
            ran = schematic is not None and any(key[0] == bench for key in schematic)
            if ran and sch is None:
                sch = "failed"
            model = None
            if model_figure:
                found = extracted.get(("model", corner), {}).get(model_figure[0])
                model = f"{found:.3g} ({model_figure[1]})" if found is not None else "failed"
            if bench == "model":
                sch = "fitted to the extracted core"
            lines.append(f"| {name if corner == row.get('corners', CORNERS)[0] else ''} | {where} | "
                         f"{number(value) if value is not None else 'failed'} | {number(sch)} | {model or ''} | "
                         f"{limit_text(row)} | {number(margin(row, value))} |")
    return "\n".join(lines)


def missed_text(rows, values):
    """A sentence naming each row that the extracted run missed, and where."""
    missed = {}
    for (name, where), value in values.items():
        if name in rows and not rows[name].get("stretch") and margin(rows[name], value) < 0:
            missed.setdefault(name, []).append(where)
    if not missed:
        return "Every row is met at every corner."
    return " ".join(f"{name} is missed at {', '.join(places)} and stands as an open item." for name, places in missed.items())


def plot_setup():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def plot_gain_s11(extracted_run, schematic_run, path):
    plt = plot_setup()
    fig, (gain_axis, s11_axis) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for run, label, style in ((extracted_run, "extracted", "-"), (schematic_run, "schematic", "--")):
        if run is None:
            continue
        sp = run / "spec" / "sparam" / "tt" / "sp.txt"
        vectors = read_wrdata(sp)
        frequency = np.real(scale(vectors))
        loaded, _ = mixed_mode(frequency, four_port(vectors, 1, sp))
        gain_db, s11_db, _ = loaded_figures(loaded)
        gain_axis.semilogx(frequency / 1e6, gain_db, style, label=label)
        s11_axis.semilogx(frequency / 1e6, s11_db, style, label=label)
    for axis, limit, title in ((gain_axis, 10, "gain into the mixer load (dB)"), (s11_axis, -8, "S11 (dB)")):
        axis.axvspan(50, 860, color="grey", alpha=0.1)
        axis.axhline(limit, color="grey", linestyle="-.")
        axis.set_xlim(10, 10e3)
        axis.set_xlabel("frequency (MHz)")
        axis.set_title(title, fontsize=9)
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def step_gains(run):
    """Frequency, gain and S11 of the step bench at tt with lg low and with lg high."""
    curves = {}
    for state, name in (("low", "step_low.txt"), ("high", "step_high.txt")):
        path = run / "spec" / "step" / "tt" / name
        vectors = read_wrdata(path)
        frequency = np.real(scale(vectors))
        loaded, _ = mixed_mode(frequency, four_port(vectors, 1, path))
        gain_db, s11_db, _ = loaded_figures(loaded)
        curves[state] = (frequency, gain_db, s11_db)
    return curves


def plot_step(extracted_run, path):
    plt = plot_setup()
    fig, (gain_axis, s11_axis) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for state, (frequency, gain_db, s11_db) in step_gains(extracted_run).items():
        shown = (frequency >= 10e6) & (frequency <= 3e9)
        gain_axis.semilogx(frequency[shown] / 1e6, gain_db[shown], label=f"lg {state}")
        s11_axis.semilogx(frequency[shown] / 1e6, s11_db[shown], label=f"lg {state}")
    for axis, title in ((gain_axis, "gain into the mixer load (dB)"), (s11_axis, "S11 (dB)")):
        axis.axvspan(50, 860, color="grey", alpha=0.1)
        axis.set_xlabel("frequency (MHz)")
        axis.set_title(title, fontsize=9)
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=8)
    s11_axis.axhline(-8, color="grey", linestyle="-.")
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


STEP_FIGURES = [("step_db_50mhz", "step", "step at 50 MHz (dB)"), ("step_db_100mhz", "step", "step at 100 MHz (dB)"),
                ("step_db_860mhz", "step", "step at 860 MHz (dB)"), ("s11_high_max_db", "step", "S11 with lg high (dB)"),
                ("k_high_min", "step", "K with lg high"), ("nf_high_max_db", "step", "NF with lg high (dB)"),
                ("condition_error_high", "step", "condition error with lg high"),
                ("iip3_low_dbm", "step_iip3", "IIP3, lg low (dBm)"), ("iip3_high_dbm", "step_iip3", "IIP3, lg high (dBm)"),
                ("iip3_drop_db", "step_iip3", "IIP3 drop (dB)"), ("mode_us", "mode", "mode change (us)")]

THROUGH_FIGURES = [("lt_gain_min_db", "through", "loop-through gain, lowest (dB)"),
                   ("lt_gain_max_db", "through", "loop-through gain, highest (dB)"),
                   ("lt_nf_max_db", "through", "loop-through NF, highest (dB)"),
                   ("iip3_dbm", "through_iip3", "loop-through IIP3 (dBm)"),
                   ("isolation_min_db", "through", "isolation, lowest (dB)"),
                   ("lt_condition_error", "through", "loop-through condition error"),
                   ("main_gain_min_db", "through", "main gain, lowest (dB)"),
                   ("main_gain_change_db", "through", "main gain change with lten (dB)"),
                   ("main_s11_max_db", "through", "main S11 (dB)"), ("main_nf_max_db", "through", "main NF (dB)"),
                   ("main_k_min", "through", "main K"), ("supply_mw", "through", "supply power (mW)"),
                   ("branch_na", "through", "lna_through current with lten low (nA)"),
                   ("mode_us", "through_mode", "mode change (us)")]


def bench_corners(rows):
    """The corners at which each bench runs in the signoff run: those of the rows that read it."""
    corners = {}
    for row in rows.values():
        corners.setdefault(row["figure"].split(".")[0], set()).update(row.get("corners", CORNERS))
    return corners


def bench_rows(rows, names):
    """The rows that read the benches of a figure table."""
    benches = {bench for _, bench, _ in names}
    return {name: row for name, row in rows.items() if row["figure"].split(".")[0] in benches}


def figure_table(extracted, names, corners_of):
    lines = ["| figure | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for figure, bench, label in names:
        cells = []
        for corner in CORNERS:
            value = extracted.get((bench, corner), {}).get(figure)
            cells.append("not run" if value is None and corner not in corners_of.get(bench, ())
                         else number(value) if value is not None else "failed")
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return lines


def compression_lines(run):
    """The compression record of make compression, or a line saying that it is missing."""
    if not (run / "spec").is_dir():
        return ["The compression record is missing from this tree's build; run `make compression`."]
    figures = run_figures(run)
    lines = ["| lg | input P1dB | compression at Y at that input | gain from the source emf at -27 dBm |", "|---|---|---|---|"]
    for state, folder in (("low", "tt_lgv_0.0"), ("high", "tt_lgv_1.0")):
        found = figures.get(("compression", folder), {})
        if "p1db_dbm" not in found:
            lines.append(f"| {state} | failed | | |")
            continue
        lines.append(f"| {state} | {found['p1db_dbm']:+.2f} dBm | {found['y_compression_db']:.2f} dB | {found['gain_db']:.2f} dB |")
    return lines


def low_gain_model(run):
    """Parameters of the model fitted with lg high by make model LG=1, or a line saying that they are missing."""
    folder = run / "spec" / "model" / "tt"
    if not (folder / "rigtune_lna.params").is_file():
        return ["The low-gain fit is missing from this tree's build; run `make model LG=1`."]
    found = run_figures(run).get(("model", "tt"), {})
    keys = ("a1", "a3", "rin_ohm", "rout_ohm", "in_noise_pa", "iip3_transistor_dbm", "iip3_model_dbm", "iip3_error_db")
    if any(key not in found for key in keys):
        return ["The low-gain fit at tt printed no figures; see its run folder."]
    return ["| a1 | a3 (1/V^2) | rin (ohm) | rout (ohm) | in_noise (pA/rtHz) | IIP3, transistors | IIP3, model | error |",
            "|---|---|---|---|---|---|---|---|",
            f"| {found['a1']:.3f} | {found['a3']:.3g} | {found['rin_ohm']:.1f} | {found['rout_ohm']:.1f} | "
            f"{found['in_noise_pa']:.2f} | {found['iip3_transistor_dbm']:+.2f} dBm | {found['iip3_model_dbm']:+.2f} dBm | "
            f"{found['iip3_error_db']:.2f} dB |"]


def plot_nf(extracted_run, path):
    plt = plot_setup()
    fig, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner in CORNERS:
        noise = extracted_run / "spec" / "noise" / corner / "noise.txt"
        vectors = read_wrdata(noise)
        frequency = np.real(scale(vectors))
        nf = 10 * np.log10(noise_factor(np.real(vectors["inoise_spectrum"])))
        axis.plot(frequency / 1e6, nf, label=corner)
    axis.axhline(4.5, color="grey", linestyle="-.", label="limit")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("NF (dB)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8, ncol=3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def plot_spectrum(extracted_run, path, period=200e-9):
    plt = plot_setup()
    record = extracted_run / "spec" / "iip3" / "tt" / "iip3.txt"
    vectors = read_wrdata(record)
    windows, count = last_periods(np.real(scale(vectors)), period)
    vout = np.real(vectors["vout"])[windows[-1]]
    spectrum = np.abs(np.fft.rfft(vout)) * 2 / count
    frequency = np.arange(len(spectrum)) / period
    level = 20 * np.log10(np.maximum(spectrum, 1e-12))
    fig, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    shown = frequency <= 250e6
    axis.stem(frequency[shown] / 1e6, level[shown], bottom=-160, basefmt=" ")
    axis.set_ylim(-140, 0)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("differential output (dBV)")
    axis.grid(True, alpha=0.3)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def plot_mismatch(samples, path, limit):
    plt = plot_setup()
    fig, axis = plt.subplots(figsize=(6, 2.6), dpi=100)
    axis.plot(range(1, len(samples) + 1), samples, "o")
    axis.axhline(limit, color="grey", linestyle="-.", label="limit")
    axis.set_xticks(range(1, len(samples) + 1))
    axis.set_xlabel("mismatch sample (fixed seed)")
    axis.set_ylabel("IIP3 (dBm)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)


def pending_rows(root):
    lines = []
    for line in (root / "signoff" / "pending").read_text().splitlines():
        key, _, reason = line.partition(" ")
        if key:
            lines.append(f"| {key} | {reason.strip()} |")
    return lines


def sweep_table(path):
    if not path.is_file():
        raise MeasurementError(f"{path}: missing; run make sweep first")
    with open(path) as handle:
        records = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    lines = ["| centre | tones | transistors | model | gain, transistors |", "|---|---|---|---|---|"]
    reach, contiguous = None, True
    for record in records:
        transistors = (f"{float(record['transistor_iip3_dbm']):+.2f} dBm" if record["transistor_iip3_dbm"] else "failed")
        model = f"{float(record['model_iip3_dbm']):+.2f} dBm" if record["model_iip3_dbm"] else "failed"
        gain = f"{float(record['transistor_gain_db']):.2f} dB" if record["transistor_gain_db"] else ""
        lines.append(f"| {record['centre_mhz']} MHz | {record['f1_mhz']} and {record['f2_mhz']} MHz | {transistors} | {model} | {gain} |")
        close = (record["transistor_iip3_dbm"] and record["model_iip3_dbm"]
                 and abs(float(record["transistor_iip3_dbm"]) - float(record["model_iip3_dbm"])) <= 2)
        contiguous = contiguous and bool(close)
        if contiguous:
            reach = record["centre_mhz"]
    if reach:
        lines.append("")
        lines.append(f"The model is flat with frequency. It stays within 2 dB of the transistors from the lowest centre up to "
                     f"{reach} MHz, and above that it reads IIP3 high by the transistors' own fall.")
    return lines


def report_figures(run):
    path = run / "report.json"
    if not path.is_file():
        raise MeasurementError(f"{path}: missing; run make signoff first")
    return json.loads(path.read_text())["figures"]


def ports(root, cell):
    for line in (root / "build" / "sch" / f"{cell}.spice").read_text().splitlines():
        if line.startswith(f".subckt {cell} "):
            return line.split()[2:]
    raise MeasurementError(f"no .subckt {cell} in build/sch/{cell}.spice")


def main():
    parser = argparse.ArgumentParser(description="doc/datasheet.md from the last signoff run, a schematic run and the sweep")
    parser.add_argument("--signoff", default="build/signoff", help="folder of the last signoff run")
    parser.add_argument("--schematic", default="build/signoff/schematic", help="signoff sim --schematic of the benches")
    parser.add_argument("--sweep", default="doc/iip3_sweep.csv")
    parser.add_argument("--compression", default="build/signoff/compression", help="folder of make compression")
    parser.add_argument("--low-gain-model", default="build/signoff/model_lg", help="folder of make model LG=1")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args()

    root = Path.cwd()
    out = Path(args.out)
    signoff = Path(args.signoff)
    run = signoff / "rigtune"
    rows = spec_rows(root)
    values = signoff_values(run)
    extracted = run_figures(run)
    schematic_run = Path(args.schematic)
    schematic = run_figures(schematic_run) if (schematic_run / "spec").is_dir() else None
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip() or "unknown"
    report = json.loads((run / "report.json").read_text()) if (run / "report.json").is_file() else {}
    verdict = report.get("verdict", "unknown") + (", run with --release" if report.get("release") else "")
    if report.get("verdict") not in (None, "PASS"):
        verdict += ", on the open items listed at the end"

    tt = extracted.get(("model", "tt"), {})
    for name in ("vcm_in_v", "vcm_out_v", "a1", "a3"):
        if name not in tt:
            raise MeasurementError(f"the model bench at tt printed no {name}; is it in the last signoff run?")

    vcm_in, vcm_out = f"{tt['vcm_in_v']:.2f} V", f"{tt['vcm_out_v']:.2f} V"

    plot_gain_s11(run, schematic_run if schematic is not None else None, out / "datasheet_gain_s11.png")
    plot_nf(run, out / "datasheet_nf.png")
    plot_spectrum(run, out / "datasheet_spectrum.png")
    plot_step(run, out / "datasheet_step.png")
    samples = [values[key] for key in sorted((key for key in values if key[0] == "iip3_mismatch"),
                                             key=lambda key: int(key[1].split()[-1]))]
    if len(samples) != rows["iip3_mismatch"]["samples"]:
        raise MeasurementError(f"{len(samples)} mismatch samples in the signoff run, the row wants {rows['iip3_mismatch']['samples']}")
    plot_mismatch(samples, out / "datasheet_mismatch.png", rows["iip3_mismatch"]["min"])
    for picture in ["iip3_sweep.png"] + [f"layout_{cell}.png" for cell in DRAWN]:
        # made by make sweep and make layout, and committed
        if not (out / picture).is_file():
            raise MeasurementError(f"{out / picture}: missing (make sweep, make layout)")

    sparam, noise, iip3 = (extracted[(bench, "tt")] for bench in ("sparam", "noise", "iip3"))
    power = values[("power", "tt")]
    areas = {cell: report_figures(signoff / cell)[f"{cell}.area_um2"] for cell in DRAWN}
    model_rows = ["| corner | a1 | a3 (1/V^2) | rin (ohm) | rout (ohm) | in_noise (pA/rtHz) | vcm_in (V) | vcm_out (V) | "
                  "IIP3, transistors | IIP3, model | error |", "|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        found = extracted.get(("model", corner))
        if not found or "iip3_error_db" not in found:
            model_rows.append(f"| {corner} | failed | | | | | | | | | |")
            continue
        model_rows.append(f"| {corner} | {found['a1']:.3f} | {found['a3']:.3g} | {found['rin_ohm']:.1f} | "
                          f"{found['rout_ohm']:.1f} | {found['in_noise_pa']:.2f} | {found['vcm_in_v']:.3f} | "
                          f"{found['vcm_out_v']:.3f} | {found['iip3_transistor_dbm']:+.2f} dBm | "
                          f"{found['iip3_model_dbm']:+.2f} dBm | {found['iip3_error_db']:.2f} dB |")
    card = (run / "spec" / "model" / "tt" / "rigtune_lna.params").read_text().strip()

    text = f"""# Rigtune LNA

<!-- generated by make datasheet (python3 -m rigtune.datasheet); edit the generator, not this file -->

Rigtune is an inductorless differential low-noise amplifier for the 50 to 860 MHz broadcast input of a tuner, on IHP SG13G2 with 1.2 V sg13_lv MOS. It is a noise-cancelling LNA after Bruccoleri in which the cancelling pMOS works as an amplifier rather than a current source, following Bae et al., "A CMOS Wideband Highly Linear Low-Noise Amplifier for Digital TV Applications" (Section III). The complementary pair M3 and M5 with the follower M4 then cancels the matching stage's third-order distortion as well as its noise. A constant-gm reference with start-up, enable and trim feeds a replica bias that holds the output common mode at 0.35 vdd.

```
{DIAGRAM}
```

Every figure below names its source. "Extracted" is the last `signoff run signoff/rigtune.toml` of the tree at commit {commit} (verdict {verdict}), with every cell simulated from its C-only extraction. "Schematic" is `signoff sim signoff/rigtune.toml ... --schematic` of the same benches, made by `make datasheet`. "Model" is the rigtune_lna Verilog-A model fitted by the model bench of the extracted run at each corner. Trim is at mid code throughout and no figure is trimmed.

## Typical figures

Extracted core, tt (1.2 V, 27 C).

| parameter | value | limit |
|---|---|---|
| gain into the mixer load, 50 to 860 MHz (lowest) | {sparam['gain_min_db']:.2f} dB | {limit_text(rows['gain'])} |
| gain at 100 MHz | {sparam['gain_db_100mhz']:.2f} dB | |
| S11, 50 to 860 MHz (highest) | {sparam['s11_max_db']:.2f} dB | {limit_text(rows['input_match'])} |
| NF, 100 to 860 MHz (highest) | {noise['nf_max_db']:.2f} dB | {limit_text(rows['noise_figure'])} |
| IIP3, 95 and 105 MHz at -25 dBm a tone | {iip3['iip3_dbm']:+.2f} dBm | {limit_text(rows['iip3'])} |
| IIP3, worst of {len(samples)} mismatch samples | {min(samples):+.2f} dBm | {limit_text(rows['iip3_mismatch'])} |
| IIP3 over the copy with the M5 gates AC-grounded | {values[('iip3_cancel', 'tt')]:.2f} dB | {limit_text(rows['iip3_cancel'])} |
| Rollet K, 10 MHz to 10 GHz (lowest) | {sparam['k_min']:.2f} | {limit_text(rows['stability'])} |
| common-mode Rollet K, 10 MHz to 10 GHz (lowest) | {sparam['k_cm_min']:.2f} | {limit_text(rows['stability_cm'])}{'' if margin(rows['stability_cm'], sparam['k_cm_min']) >= 0 else ', not met'} |
| supply power | {power:.2f} mW | {limit_text(rows['power'])} |

## Pins

| pin | type | function and level |
|---|---|---|
""" + "\n".join(f"| {pin} | {kind} | {what.format(vcm_in=vcm_in, vcm_out=vcm_out)} |"
                for pin, kind, what in PINS) + f"""

## Operating conditions

| condition | range |
|---|---|
| supply vdd | 1.08 to 1.32 V |
| temperature | -40 to 125 C |
| process | tt, ss and ff MOS, with typical, worst and best passives |
| source | 100 ohm differential, AC-coupled through 330 pF a side |
| load | passive mixer input, 1 kohm differential and 1 pF from each output to ground |
| signal band | 50 to 860 MHz |

The corners of every table are tt (1.2 V, 27 C), ss_cold and ss_hot (ss MOS, worst-case passives, 1.08 V, -40 and 125 C) and ff_cold and ff_hot (ff MOS, best-case passives, 1.32 V, -40 and 125 C).

## Bias and enable

The amplifier draws its bias from bias_ref. A beta multiplier with its core in weak inversion feeds the matching stage and the OTA, and a start-up injector pulls it out of its zero-current state. A threshold-referenced loop less a PTAT share feeds M3, which holds the IIP3 sweet spot over temperature, and a weak pull-up lifts that loop out of its own zero state. M4 takes a fixed share of M3's current, a weighted sum of the loop's current and the reference's, through matched mirrors into a diode of the M4 replica, and the replica loop sets the M5 gates so that the outputs sit at 0.35 vdd. That holds the cancellation condition at every corner. With en low every branch is off, the M2, M3 and M5 gates sit at the rails that turn them off, and the M4 gates are parked near their operating value by a 1 Mohm divider. After vdd is up, raise en. The reference current settles within 10% in {values[('startup', 'tt')]:.2f} us at tt and in at most {max(values[('startup', corner)] for corner in CORNERS):.2f} us at any corner (limit {rows['startup']['max']:g} us), measured from the end of a supply ramp and from en rising. A window of about 0.8 us after en rises shorts the bias resistors of the M2, M3 and M5 gates and the replica's filters, so the amplifier is ready within {values[('readiness', 'tt')]:.2f} us at tt with 330 pF coupling capacitors; larger ones lengthen it. The replica loop's phase margin is {values[('loop_stability', 'tt')]:.1f} deg at tt. The trim pins are static and every figure here is at mid code.

## Results at every corner

Margins are the extracted figure's distance inside its limit. Model figures are those of the model bench at the same corner and are named by what they measure where that differs from the row.

{corner_table(rows, values, schematic, extracted)}

Rows of the project's own (cancellation condition, OTA margin, loop headroom, readiness, idle current, common-mode stability and damping, the gain at the low supply, and the rows of the gain step and the loop-through) are in the same table. {missed_text(rows, values)}

## Typical curves

Gain into the mixer load and S11 at tt, extracted and schematic; the band is shaded.

![gain and S11](datasheet_gain_s11.png)

Noise figure at every corner, extracted, referred to 290 K.

![noise figure](datasheet_nf.png)

Output spectrum of the two-tone run at tt, extracted, -25 dBm a tone at 95 and 105 MHz, over the last 200 ns period.

![two-tone spectrum](datasheet_spectrum.png)

## Gain step

With lg high a differential shunt is switched in across outp and outn. It is two rppd resistors of 20/0.8 um with an nMOS switch of 120/0.5 um at their centre, where it sits at the output common mode and carries no DC current. An inverter whose high level is vbn4 drives the switch's gate, so the switch sees exactly M4's gate-source voltage, and its triode conductance follows the follower's gm4 over process and temperature as the output node's own conductance does. The gain then falls by about 6 dB while the cancellation condition and every current stay as they are. S11 rises, and with lg high it misses -8 dB at the slow corners. Every other figure of this datasheet is with lg low.

Extracted run, every corner. The step is the gain with lg low less the gain with lg high, from the step bench (`.sp` in both states in one deck). IIP3 with lg high is taken on the iip3 bench's tones in one run with both states, at tt, ss_cold and ff_hot. The mode change is the settling time after lg rises or falls during a 100 MHz tone.

""" + "\n".join(figure_table(extracted, STEP_FIGURES, bench_corners(rows))) + f"""

{missed_text(bench_rows(rows, STEP_FIGURES), values)}

Gain into the mixer load and S11 at tt in both states, extracted.

![gain step](datasheet_step.png)

Input 1 dB compression at 100 MHz and tt, from `make compression` on the extracted cells of this datasheet's circuits (a tone stepped by 3 dB and held 500 ns a level). The compression at Y is that of the gain from the source to the matching stage's output at the input level where the output has compressed by 1 dB, so a figure over 1 dB means that compression starts at Y.

""" + "\n".join(compression_lines(Path(args.compression))) + f"""

Model fitted with lg high at tt (`make model LG=1 FIT=-37,-31`), on the extracted cells of this datasheet's circuits. The fit and its slope check run at -37 and -31 dBm a tone, because at -31 and -25 dBm the product moves 2.28 dB per dB, short of 3 within 0.5 (the model bench with lg high at its default levels, on the circuits of this datasheet). The shunt switch's own IM3 nearly cancels the stage's at tt, so the fifth order already shows there, and the cubic model reads IIP3 low by the error below.

""" + "\n".join(low_gain_model(Path(args.low_gain_model))) + f"""

## Loop-through

lna_through drives ltp and ltn into a 100 ohm differential load from the same X and Y as the main path, for a second receiver. It is a copy of the cancelling stage with M3T and M5T at 0.4 of M3 and M5 and the follower M4T at 0.3 of M4, each gate on its own coupling capacitor and rhigh from vbn3, vbp5 and vbn4, so its bias follows the main stage's. With lten high a footer under M3T and headers over M4T and M5T connect it to the rails. With lten low they are off and two pMOS pull-ups hold ltp and ltn at vdd, so that M4T has no channel and its gates load Y lightly.

Extracted run, every corner, both outputs loaded, with lten high unless the figure names lten low. The condition error is that of the copy against (R_F + R_S)/R_S at 100 MHz, the isolation is the main output over the loop-through output for a current into outp and outn, and the mode change is the main path's settling after lten rises or falls during a 100 MHz tone. The loop-through IIP3 runs at tt, ss_cold and ff_hot.

""" + "\n".join(figure_table(extracted, THROUGH_FIGURES, bench_corners(rows))) + f"""

{missed_text(bench_rows(rows, THROUGH_FIGURES), values)}

## IIP3 across the band

`make sweep` ran two tones 10 MHz apart at -25 dBm a tone on the extracted core at tt through `signoff sim`, and on the model fitted at tt. It gates nothing.

""" + "\n".join(sweep_table(Path(args.sweep))) + f"""

![IIP3 across the band](iip3_sweep.png)

## Mismatch

IIP3 of {len(samples)} fixed-seed mismatch samples at tt, extracted core: worst {min(samples):+.2f} dBm, best {max(samples):+.2f} dBm.

![mismatch](datasheet_mismatch.png)

## Behavioural model

model/rigtune_lna.va (Verilog-A, compiled with OpenVAF) holds a differential input resistance rin with an input noise current in_noise, and a differential output a1 v + a3 v^3 of the input voltage v behind an output resistance rout. Its ports are inp, inn, outp, outn and vss; the common modes sit at vcm_in and vcm_out and carry no signal. It is frequency-independent and fitted at 100 MHz, and the noise current stands for the whole amplifier's noise only with the 100 ohm source that it was fitted with. `make model CORNER=...` fits it at one corner and leaves the compiled model and its parameters in build/model. To use it in ngspice:

```
pre_osdi build/model/rigtune_lna.osdi
{card}
nlna inp inn outp outn 0 rigtune_lna_fit
```

Fitted parameters and the model's IIP3 against the transistors (95 and 105 MHz at -25 dBm a tone), extracted run:

""" + "\n".join(model_rows) + f"""

a1 comes from .ac with the output open, rin and rout from the input and output impedance, in_noise from .noise less the load's share, and a3 from a settled two-tone run at 97 and 103 MHz and -31 dBm a tone, whose product must rise 3 dB per dB (within 0.5) to -25 dBm.

## Layout

layout/core.py draws lna_match and lna_cancel common-centroid: each half's devices interleaved in ABBA rows with dummies at the ends, R_F as two units a half interleaved ABBA between end dummies, the readiness switches mirrored beyond their bias resistors, the gain step's shunt on the axis with its resistors mirrored about its switch, and the MIM capacitors mirrored about the axis. layout/through.py draws lna_through in the same way, as a strip on the axis with its switches and inverters on the axis and its pull-ups mirrored about it. layout/bias_ref.py and layout/replica_cm.py draw bias_ref and replica_cm with each matched group as a palindrome about its own centre, dummies at the row ends, a substrate ring and an n-well ring round the pMOS rows. The five cells pass the kit's DRC and LVS (`make layout`).

| cell | area | ports |
|---|---|---|
""" + "\n".join(f"| {cell} | {areas[cell]:,.0f} um2 | {', '.join(ports(root, cell))} |" for cell in DRAWN) + """

""" + "\n\n".join(f"![{cell}](layout_{cell}.png)" for cell in DRAWN) + f"""

## Open items

These stand in signoff/pending with their reasons.

| item | reason |
|---|---|
""" + "\n".join(pending_rows(root)) + "\n"
    (out / "datasheet.md").write_text(text)
    print(f"wrote {out / 'datasheet.md'}")


if __name__ == "__main__":
    main_guard(main)
