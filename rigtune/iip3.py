from .spicedata import main_guard, print_figures, read_sweep
from .twotone import analyse, parse_tones, two_tone_parser


def main():
    args = two_tone_parser("IIP3 and gain of a two-tone transient", "iip3.txt").parse_args()
    path, vectors, _ = read_sweep(args)
    figures = analyse(vectors, tones=parse_tones(args.tones), period=args.period, path=path)
    print_figures(figures)


if __name__ == "__main__":
    main_guard(main)
