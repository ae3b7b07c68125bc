from .spicedata import main_guard, print_figures
from .twotone import analyse_both


def improvements(product, grounded):
    """IIP3 gained over the grounded copy at equal input power, and the output intercept gained at equal output level."""
    at_input = product["iip3_dbm"] - grounded["iip3_dbm"]
    at_output = (product["iip3_dbm"] + product["gain_db"]) - (grounded["iip3_dbm"] + grounded["gain_db"])
    return at_input, at_output


def main():
    product, grounded = analyse_both("IIP3 of the LNA against its copy with the PMOS gate AC-grounded", "cancel.txt",
                                     "vout_gnd", "vin_gnd")
    at_input, at_output = improvements(product, grounded)
    print_figures({
        "iip3_dbm": product["iip3_dbm"],
        "iip3_prev_dbm": product["iip3_prev_dbm"],
        "iip3_gnd_dbm": grounded["iip3_dbm"],
        "iip3_gnd_prev_dbm": grounded["iip3_prev_dbm"],
        "gain_db": product["gain_db"],
        "gain_gnd_db": grounded["gain_db"],
        "improvement_db": at_input,
        "improvement_equal_output_db": at_output,
    })


if __name__ == "__main__":
    main_guard(main)
