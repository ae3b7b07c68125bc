from .spicedata import main_guard, print_figures
from .twotone import analyse_both


def main():
    low, high = analyse_both("IIP3 with lg low and with lg high from one run", "step_iip3.txt", "vout_high", "vin_high")
    print_figures({
        "iip3_low_dbm": low["iip3_dbm"],
        "iip3_high_dbm": high["iip3_dbm"],
        "iip3_drop_db": low["iip3_dbm"] - high["iip3_dbm"],
        "gain_low_db": low["gain_db"],
        "gain_high_db": high["gain_db"],
    })


if __name__ == "__main__":
    main_guard(main)
