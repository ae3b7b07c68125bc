from .spicedata import main_guard, print_figures, read_sweep
from .twotone import analyse, parse_tones, two_tone_parser


def main():
    args = two_tone_parser("IIP3 of the LNA against its copy with the PMOS gate AC-grounded", "cancel.txt").parse_args()
    path, vectors, _ = read_sweep(args)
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
