import argparse

from .spicedata import main_guard, print_figures, read_wrdata, run_dir
from .twotone import analyse, parse_tones


def main():
    parser = argparse.ArgumentParser(description="IIP3 and gain of a two-tone transient")
    parser.add_argument("--file", default="iip3.txt")
    parser.add_argument("--tones", default="95e6,105e6")
    parser.add_argument("--period", type=float, default=200e-9)
    args = parser.parse_args()
    path = run_dir() / args.file
    figures = analyse(read_wrdata(path), tones=parse_tones(args.tones), period=args.period, path=path)
    print_figures(figures)


if __name__ == "__main__":
    main_guard(main)
