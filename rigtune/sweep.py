import argparse
import csv
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .model import CHECK_DBM, MODEL_DUT, TWO_TONE, includes, run_ngspice
from .spicedata import MeasurementError, deck_param, main_guard, read_wrdata
from .twotone import TONES_DECK, analyse, deck_step

CENTRES_MHZ = (50, 100, 200, 400, 600, 860)
SPACING = 10e6
PERIOD = 200e-9          # every centre here is a multiple of 5 MHz, so both tones repeat in 200 ns
CONFIG = "signoff/rigtune.toml"


def step_for(centre_hz, base=None):
    """The two-tone deck's step, halved until the upper tone has 100 samples a cycle, as at 100 MHz."""
    step = deck_step() if base is None else base
    while step * (centre_hz + SPACING / 2) > 0.01:
        step /= 2
    return step


def transistor_point(centre_mhz, out):
    f1 = centre_mhz * 1e6 - SPACING / 2
    f2 = centre_mhz * 1e6 + SPACING / 2
    step = step_for(centre_mhz * 1e6)
    command = ["signoff", "sim", CONFIG, "iip3", "--corner", "tt", "--samples", "0",
               "--at", f"f1={f1:.0f}", "--at", f"f2={f2:.0f}", "--at", f"tstep={step * 1e12:g}p",
               "--out", str(out / f"sweep_{centre_mhz}")]
    result = subprocess.run(command, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (out / f"sweep_{centre_mhz}.log").write_text(" ".join(command) + "\n" + log)
    row = {"centre_mhz": centre_mhz, "f1_mhz": f1 / 1e6, "f2_mhz": f2 / 1e6, "step_ps": step * 1e12}
    line = next((line for line in log.splitlines() if line.startswith("iip3 tt") and ": " in line), None)
    if line is None:
        reason = next((line for line in log.splitlines() if "not measured" in line or "ERROR" in line),
                      f"signoff sim exited with {result.returncode} and printed no figures")
        return {**row, "status": "failed", "reason": reason.strip()}
    figures = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", line.split(": ", 1)[1]))
    try:
        return {**row, "status": "ok", "transistor_iip3_dbm": float(figures["iip3_dbm"]),
                "transistor_gain_db": float(figures["gain_db"])}
    except KeyError as missing:
        return {**row, "status": "failed", "reason": f"no {missing} in {line!r}"}


def model_point(centre_mhz, model, folder):
    f1 = centre_mhz * 1e6 - SPACING / 2
    f2 = centre_mhz * 1e6 + SPACING / 2
    name = f"model_{centre_mhz}"
    card = (model / "rigtune_lna.params").read_text().replace("rigtune_lna_fit", "lna")
    deck = TWO_TONE.format(what=f"{centre_mhz} MHz on the model", includes=includes(Path.cwd(), model / "header.spice"),
                           dbm=CHECK_DBM, f1=f1, f2=f2, step=step_for(centre_mhz * 1e6),
                           stop=deck_param(TONES_DECK, "tstop"),
                           root=Path.cwd(), model=card, dut=MODEL_DUT,
                           osdi=f"pre_osdi {(model / 'rigtune_lna.osdi').resolve()}", name=name)
    (folder / f"{name}.sp").write_text(deck)
    run_ngspice(folder, name)
    figures = analyse(read_wrdata(folder / f"{name}.txt"), tones=(f1, f2), period=PERIOD, path=folder / f"{name}.txt")
    return {"model_iip3_dbm": figures["iip3_dbm"], "model_gain_db": figures["gain_db"]}


def kit_init(folder):
    """A start-up file for ngspice runs outside signoff: one thread, and the kit's compiled devices."""
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    if not kit.is_dir():
        raise MeasurementError(f"no compiled kit devices in {kit}")
    init = folder / "init"
    init.mkdir(parents=True, exist_ok=True)
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in sorted(kit.glob("*.osdi"))]
    (init / ".spiceinit").write_text("\n".join(lines) + "\n")
    return init


def plot(rows, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    done = [row for row in rows if row["status"] == "ok"]
    failed = [row for row in rows if row["status"] != "ok"]
    fig, ax = plt.subplots(figsize=(6, 3.6), dpi=100)
    ax.plot([row["centre_mhz"] for row in done], [row["transistor_iip3_dbm"] for row in done], "o-",
            label="transistors, extracted core, tt")
    modelled = [row for row in rows if "model_iip3_dbm" in row]
    ax.plot([row["centre_mhz"] for row in modelled], [row["model_iip3_dbm"] for row in modelled], "s--",
            label="model fitted at 100 MHz, tt")
    for row in failed:
        ax.axvline(row["centre_mhz"], color="red", linestyle=":")
        ax.annotate("failed", (row["centre_mhz"], 0), color="red", rotation=90, ha="right")
    ax.axhline(-4, color="grey", linestyle="-.", label="iip3 row's limit (95/105 MHz)")
    ax.set_xscale("log")
    ax.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    ax.set_xticks([row["centre_mhz"] for row in rows])
    ax.set_xticklabels([str(row["centre_mhz"]) for row in rows])
    ax.set_xlabel("centre of two tones 10 MHz apart (MHz)")
    ax.set_ylabel("IIP3 at -25 dBm a tone (dBm)")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path)


def main():
    parser = argparse.ArgumentParser(description="IIP3 from 50 to 860 MHz on the transistors and the model")
    parser.add_argument("--model", default="build/model", help="folder that make model left")
    parser.add_argument("--csv", default="doc/iip3_sweep.csv")
    parser.add_argument("--png", default="doc/iip3_sweep.png")
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--plot-only", action="store_true", help="redraw the PNG from the CSV")
    args = parser.parse_args()

    if args.plot_only:
        with open(args.csv) as handle:
            rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
        for row in rows:
            row["centre_mhz"] = int(row["centre_mhz"])
            for key in ("transistor_iip3_dbm", "model_iip3_dbm"):
                if row[key]:
                    row[key] = float(row[key])
                else:
                    del row[key]
        plot(rows, args.png)
        return

    model = Path(args.model).resolve()
    for name in ("rigtune_lna.osdi", "rigtune_lna.params", "header.spice"):
        if not (model / name).is_file():
            raise MeasurementError(f"{model / name}: missing; run make model CORNER=tt first")
    corner = re.search(r"fitted at corner (\S+)", (model / "rigtune_lna.params").read_text())
    if not corner or corner.group(1) != "tt":
        raise MeasurementError(f"{model}: the model was not fitted at tt")
    out = Path("build/signoff")
    out.mkdir(parents=True, exist_ok=True)
    folder = Path("build/sweep").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    os.environ["SPICE_USERINIT_DIR"] = str(kit_init(folder))

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        rows = list(pool.map(lambda centre: transistor_point(centre, out), CENTRES_MHZ))
    for row in rows:
        try:
            row.update(model_point(row["centre_mhz"], model, folder))
        except MeasurementError as error:
            row["model_status"] = f"failed: {error}"

    fields = ["centre_mhz", "f1_mhz", "f2_mhz", "step_ps", "status", "transistor_iip3_dbm", "transistor_gain_db",
              "model_iip3_dbm", "model_gain_db", "reason"]
    with open(args.csv, "w", newline="") as handle:
        handle.write("# generated by make sweep (python3 -m rigtune.sweep): IIP3 at -25 dBm a tone, tones 10 MHz apart;\n"
                     "# transistors: signoff sim signoff/rigtune.toml iip3 --corner tt, every cell extracted (C only); "
                     "model: rigtune_lna fitted at tt by the model bench\n")
        writer = csv.DictWriter(handle, fieldnames=fields, extrasaction="ignore")
        writer.writeheader()
        for row in rows:
            reason = "; ".join(part for part in (row.get("reason"), row.get("model_status")) if part)
            writer.writerow({**{key: (f"{value:.4g}" if isinstance(value, float) else value) for key, value in row.items()},
                             "reason": reason})
    plot(rows, args.png)
    for row in rows:
        print(f"{row['centre_mhz']:>4} MHz: " + (f"transistors {row['transistor_iip3_dbm']:+.2f} dBm" if row["status"] == "ok"
                                                 else f"failed ({row['reason']})")
              + (f", model {row['model_iip3_dbm']:+.2f} dBm" if "model_iip3_dbm" in row else ""))
    if any(row["status"] != "ok" or "model_status" in row for row in rows):
        sys.exit(1)


if __name__ == "__main__":
    main_guard(main)
