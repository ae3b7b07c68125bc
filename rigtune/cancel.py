import argparse

from .spicedata import main_guard, print_figures, read_wrdata, run_dir
from .twotone import analyse, parse_tones


def main():
    parser = argparse.ArgumentParser(description="IIP3 of the LNA against its copy with the PMOS gate AC-grounded")
    parser.add_argument("--file", default="cancel.txt")
    parser.add_argument("--tones", default="95e6,105e6")
    parser.add_argument("--period", type=float, default=200e-9)
    args = parser.parse_args()
    path = run_dir() / args.file
    vectors = read_wrdata(path)
    tones = parse_tones(args.tones)
    product = analyse(vectors, tones=tones, period=args.period, path=path)
    grounded = analyse(vectors, out="vout_gnd", pins="vin_gnd", tones=tones, period=args.period, path=path)
    print_figures({
        "iip3_dbm": product["iip3_dbm"],
        "iip3_gnd_dbm": grounded["iip3_dbm"],
        "gain_db": product["gain_db"],
        "gain_gnd_db": grounded["gain_db"],
        "improvement_db": product["iip3_dbm"] - grounded["iip3_dbm"],
    })


if __name__ == "__main__":
    main_guard(main)
