# Retention limit cases
#
# Writes the cases of tests/test_retention_post.py that sit 1 ps or 0.1 mV
# either side of a limit of benches/retention_post.py, each made from kept.txt,
# and lists them in GENERATED. The case files hold no comment, because the post
# script fails on any line that is not a header or a sample. Run it from the
# project's root:
#
#   python3 tests/cases/retention/generate_limits.py

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
CASES = Path(__file__).resolve().parent
GENERATOR = "tests/cases/retention/generate_limits.py"

# Load the limits from the post script
spec = importlib.util.spec_from_file_location("retention_post",
                                              ROOT / "benches" / "retention_post.py")
retention_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(retention_post)

# Read SLEEP's events off kept.txt by hand, at 1.8 V
VDD = 1.8
SLEEP_BEGINS = 15.001e-9
SLEEP_HIGH = 15.099e-9
SLEEP_FALLS = 10.01505e-6

# Step just past a limit
PICOSECOND = 1e-12
MILLIVOLT = 1e-3

# Pick the rows that the cases change
SETTLE_ROW = 1.56e-8
SLEEP_ROWS = (1.61e-8, 3e-6, 6e-6)
JUDGED_ROW = 1.0015e-5
LAST_ROW = 1.01151e-5

# Collapse the virtual rails slowly, outside the band until the judged row
VDDV_FALLING = ("1.2", "0.6", "0.3")
VSSV_RISING = ("0.6", "1.2", "1.5")

# Let Q fall slowly after SLEEP rises
Q_FALLING = "0.6"
Q_LATE = "0.3"


def read(name):
    """Header and rows of a case, each row a list of its fields as written."""
    lines = (CASES / name).read_text().splitlines()
    return lines[0].split(), [line.split() for line in lines[1:]]


def write(name, header, rows):
    """Write a case in the columns of kept.txt."""
    lines = [" ".join(field.ljust(10) for field in row).rstrip() for row in [header] + rows]
    (CASES / name).write_text("\n".join(lines) + "\n")
    print(f"wrote {name}: {len(rows)} samples")


def seconds(value):
    return f"{value:.8g}"


def volts(value):
    return f"{value:.4f}"


def row_at(rows, moment):
    """The row at a moment that kept.txt holds."""
    return next(row for row in rows if float(row[0]) == moment)


def set_field(header, row, name, text):
    row[header.index(name)] = text


def wake_case(header, rows, offset):
    """Kept, with its last sample moved to WAKE_SETTLE plus offset after SLEEP falls."""
    rows = [list(row) for row in rows]
    last = row_at(rows, LAST_ROW)
    last[0] = seconds(SLEEP_FALLS + retention_post.WAKE_SETTLE + offset)
    return rows


def rails_case(header, rows, vddv, vssv):
    """Kept, with the virtual rails still collapsing and at vddv and vssv where they are judged."""
    rows = [list(row) for row in rows]
    for moment, high, low in zip(SLEEP_ROWS, VDDV_FALLING, VSSV_RISING):
        set_field(header, row_at(rows, moment), "vddv", high)
        set_field(header, row_at(rows, moment), "vssv", low)
    set_field(header, row_at(rows, JUDGED_ROW), "vddv", volts(vddv))
    set_field(header, row_at(rows, JUDGED_ROW), "vssv", volts(vssv))
    return rows


def settle_case(header, rows, offset):
    """Kept, with Q still 0.3 V high SETTLE plus offset after SLEEP is high, and low after."""
    rows = [list(row) for row in rows]
    set_field(header, row_at(rows, 1.53e-8), "q", Q_FALLING)
    moment = SLEEP_HIGH + retention_post.SETTLE + offset
    late = list(row_at(rows, SETTLE_ROW))
    late[0] = seconds(moment)
    set_field(header, late, "q", Q_LATE)

    # Replace the row at the same moment, or insert the late row before it
    index = rows.index(row_at(rows, SETTLE_ROW))
    if float(late[0]) == SETTLE_ROW:
        rows[index] = late
    elif float(late[0]) < SETTLE_ROW:
        rows.insert(index, late)
    else:
        raise ValueError(f"the late Q sample at {late[0]} s falls after the row at {SETTLE_ROW} s")
    return rows


def before_case(header, rows, offset):
    """Kept from SLEEP's rise on, after one sample BEFORE plus offset ahead of it."""
    first = next(index for index, row in enumerate(rows) if float(row[0]) >= 1.5e-8)
    sample = list(rows[first])
    sample[0] = seconds(SLEEP_BEGINS - retention_post.BEFORE - offset)
    return [sample] + [list(row) for row in rows[first:]]


def main():
    header, rows = read("kept.txt")
    band = retention_post.BAND * VDD
    cases = {
        "wake_just_short.txt": wake_case(header, rows, -PICOSECOND),
        "wake_just_long.txt": wake_case(header, rows, PICOSECOND),
        "rails_inside.txt": rails_case(header, rows, band - 0.1 * MILLIVOLT,
                                       VDD - band + 0.1 * MILLIVOLT),
        "vddv_outside.txt": rails_case(header, rows, band + 0.1 * MILLIVOLT,
                                       VDD - band + 0.1 * MILLIVOLT),
        "vssv_outside.txt": rails_case(header, rows, band - 0.1 * MILLIVOLT,
                                       VDD - band - 0.1 * MILLIVOLT),
        "settle_just_before.txt": settle_case(header, rows, -PICOSECOND),
        "settle_just_after.txt": settle_case(header, rows, PICOSECOND),
        "before_present.txt": before_case(header, rows, PICOSECOND),
        "before_missing.txt": before_case(header, rows, -PICOSECOND),
    }
    for name, case in cases.items():
        write(name, header, case)

    # List what this script wrote
    listing = [f"Written by {GENERATOR} from kept.txt; do not edit, run it again.", ""]
    (CASES / "GENERATED").write_text("\n".join(listing + sorted(cases)) + "\n")
    print(f"wrote GENERATED: {len(cases)} cases")


if __name__ == "__main__":
    main()
