import pytest

from cases import runs

POSTS = {"iip3": runs.iip3, "cancel": runs.cancel, "sparam": runs.sparam, "noise": runs.noise, "loop": runs.loop,
         "startup": runs.startup, "null": runs.null, "ready": runs.ready}

# post, file, a vector the post needs, and what a run cut short must be read as
FILES = [
    ("iip3", "iip3.txt", "emf", "fewer than 2 whole periods"),
    ("cancel", "cancel.txt", "vin_gnd", "fewer than 2 whole periods"),
    ("sparam", "sp.txt", "s_6_5", "does not cover"),
    ("sparam", "op.txt", "outn_u_dc", None),
    ("noise", "noise.txt", "inoise_spectrum", "does not cover"),
    ("loop", "loop.txt", "t", "never falls to 1"),
    ("loop", "reach.txt", "error", "both ends"),
    ("loop", "op.txt", "cm_error", None),
    ("startup", "startup.txt", "iref", "is not inside the run"),
    ("null", "null.txt", "null", "outside the sweep"),
    ("ready", "ready.txt", "idd", "leaves no settled tail"),
]


def edit_row(lines, change):
    row = max(1, len(lines) // 2)
    fields = lines[row].split()
    lines[row] = " ".join(change(fields))
    return lines


def drop_vector(lines, name):
    names = lines[0].split()
    keep = [index for index, other in enumerate(names) if other != name]
    return [" ".join(line.split()[index] for index in keep) for line in lines]


def garble(text, how, vector):
    lines = text.splitlines()
    if how == "letter":
        lines = edit_row(lines, lambda fields: fields[:1] + [fields[1].replace("e", "q", 1)] + fields[2:])
    elif how == "nan":
        lines = edit_row(lines, lambda fields: fields[:1] + ["nan"] + fields[2:])
    elif how == "short row":
        lines = edit_row(lines, lambda fields: fields[:-1])
    elif how == "long row":
        lines = edit_row(lines, lambda fields: fields + fields[-1:])
    elif how == "short header":
        lines[0] = " ".join(lines[0].split()[:-1])
    elif how == "scale letter":
        lines = edit_row(lines, lambda fields: [fields[0].replace("e", "q", 1)] + fields[1:])
    elif how == "scale nan":
        lines = edit_row(lines, lambda fields: ["nan"] + fields[1:])
    elif how == "scale order":
        row = max(1, len(lines) // 2)
        first, second = lines[row].split(), lines[row + 1].split()
        first[0], second[0] = second[0], first[0]
        lines[row], lines[row + 1] = " ".join(first), " ".join(second)
    elif how == "scale repeat":
        row = max(1, len(lines) // 2)
        lines[row + 1] = " ".join(lines[row].split()[:1] + lines[row + 1].split()[1:])
    elif how == "cut":
        lines[-1] = lines[-1][:len(lines[-1]) // 2]
    elif how == "vector":
        lines = drop_vector(lines, vector)
    elif how == "ngspice error":
        lines = [f"Error: no such vector {vector}"]
    elif how == "empty":
        lines = []
    elif how == "short run":
        lines = lines[:1 + (len(lines) - 1) * 2 // 5]
    return "\n".join(lines) + "\n"


REASONS = {"letter": "not a number", "nan": "NaN or infinity", "short row": "fields, header has",
           "cut": "fields, header has", "ngspice error": "no data rows", "empty": "no data rows"}
# every file goes through one reader, so the garbles of the scale and of the row width are tried
# on a time sweep, a frequency sweep and an operating point only, to keep the suite short
WIDE = {"long row": "fields, header has", "short header": "fields, header has", "scale letter": "not a number",
        "scale nan": "NaN or infinity"}
WIDE_FILES = {("iip3", "iip3.txt"), ("sparam", "sp.txt"), ("loop", "op.txt"), ("startup", "startup.txt")}
# the sweeps whose scale is time or frequency, which must rise from row to row
RISING = {"iip3.txt", "cancel.txt", "sp.txt", "noise.txt", "loop.txt", "startup.txt", "null.txt", "ready.txt"}


@pytest.mark.parametrize("post", POSTS)
def test_clean_run_passes(tmp_path, run, post):
    args = POSTS[post](tmp_path)
    code, figures, error = run(post, tmp_path, *args)
    assert code == 0, error
    assert figures


GARBLED = [pytest.param(*case, how, id=f"{case[0]}-{case[1]}-{how}")
           for case in FILES for how in [*REASONS, *WIDE, "vector", "short run", "scale order", "scale repeat"]
           if (how != "short run" or case[3]) and (how not in ("scale order", "scale repeat") or case[1] in RISING)
           and (how not in (*WIDE, "scale repeat") or case[:2] in WIDE_FILES)]


@pytest.mark.parametrize("post, name, vector, short_reason, how", GARBLED)
def test_garbled_copy_fails(tmp_path, run, post, name, vector, short_reason, how):
    args = POSTS[post](tmp_path)
    path = tmp_path / name
    path.write_text(garble(path.read_text(), how, vector))
    code, figures, error = run(post, tmp_path, *args)
    assert code == 2
    assert figures == {}
    if how == "vector":
        assert f"{name}: no vector {vector} " in error
    elif how == "short run":
        assert short_reason in error
    elif how in ("scale order", "scale repeat"):
        assert name in error and "does not rise" in error
    else:
        assert name in error and {**REASONS, **WIDE}[how] in error


@pytest.mark.parametrize("post", POSTS)
def test_missing_file_fails(tmp_path, run, post):
    args = POSTS[post](tmp_path)
    for path in tmp_path.iterdir():
        path.unlink()
    code, _, error = run(post, tmp_path, *args)
    assert code == 2
    assert "no such file" in error


@pytest.mark.parametrize("post, name, first, second", [("iip3", "iip3.txt", "vout", "emf"),
                                                       ("null", "null.txt", "null", "ratio")])
def test_vector_named_twice_fails(tmp_path, run, post, name, first, second):
    args = POSTS[post](tmp_path)
    path = tmp_path / name
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace(second, first)
    path.write_text("\n".join(lines) + "\n")
    code, _, error = run(post, tmp_path, *args)
    assert code == 2
    assert f"vector {first} appears twice" in error
