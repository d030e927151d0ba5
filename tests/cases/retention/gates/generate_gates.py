# Gate retention cases
#
# Writes the cases of tests/test_retention_gates_post.py, each on the sample times
# of ../kept.txt with its SLEEP and virtual rails, and lists them in GENERATED. A
# buffer case holds A, xb and X at 0, 1 and 0 before 5 ns and at 1, 0 and 1 after;
# a follower case holds A and X at SLEEP and ab at its inverse. The case files hold
# no comment, because the post script fails on any line that is not a header or a
# sample. Run it from the project's root:
#
#   python3 tests/cases/retention/gates/generate_gates.py

from pathlib import Path

CASES = Path(__file__).resolve().parent
GENERATOR = "tests/cases/retention/gates/generate_gates.py"

# Draw at 1.8 V, with the band at 0.18 V
VDD = 1.8
BAND = 0.18
STEP = 0.0001

# Take the rows that the cases change
CHANGED = 5.1e-9
EARLY_SLEEP_ROW = 3e-6
LATE_SLEEP_ROW = 6e-6
BEFORE_ROW = 1.11e-8
LAST_ROW = 1.01151e-5


def read_kept():
    """Time, SLEEP, VDDV and VSSV of each row of ../kept.txt, as written."""
    lines = (CASES.parent / "kept.txt").read_text().splitlines()
    header = lines[0].split()
    picked = [header.index(name) for name in ("time", "sleep", "vddv", "vssv")]
    return [[line.split()[index] for index in picked] for line in lines[1:]]


def volts(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def buffer_rows(shared):
    """Buffer case rows: A low, xb high and X low until CHANGED, then the other levels."""
    rows = []
    for time, sleep, vddv, vssv in shared:
        after = float(time) >= CHANGED
        rows.append([time, sleep, vddv, vssv] + [volts(VDD if after else 0),
                                                 volts(0 if after else VDD),
                                                 volts(VDD if after else 0)])
    return rows


def follower_rows(shared):
    """Follower case rows: A and X at SLEEP, ab at its inverse."""
    return [[time, sleep, vddv, vssv, sleep, volts(VDD - float(sleep)), sleep]
            for time, sleep, vddv, vssv in shared]


def changed(rows, header, settings):
    """Copy of rows with {(time, column): volts} set."""
    rows = [list(row) for row in rows]
    for (time, name), value in settings.items():
        row = next(row for row in rows if float(row[0]) == time)
        row[header.index(name)] = volts(value)
    return rows


def write(name, header, rows):
    lines = [" ".join(field.ljust(10) for field in row).rstrip() for row in [header] + rows]
    (CASES / name).write_text("\n".join(lines) + "\n")
    print(f"wrote {name}: {len(rows)} samples")


def main():
    shared = read_kept()
    buffer_header = ["time", "sleep", "vddv", "vssv", "A", "xb", "X"]
    follower_header = ["time", "sleep", "vddv", "vssv", "A", "ab", "X"]
    buffer = buffer_rows(shared)
    follower = follower_rows(shared)
    cases = {
        # Kept runs of each kind
        "buffer_kept.txt": (buffer_header, buffer),
        "follower_kept.txt": (follower_header, follower),

        # Move a net in sleep just inside and just past the band of each rail
        "low_inside.txt": (buffer_header, changed(buffer, buffer_header,
                                                  {(LATE_SLEEP_ROW, "xb"): BAND - STEP})),
        "low_outside.txt": (buffer_header, changed(buffer, buffer_header,
                                                   {(LATE_SLEEP_ROW, "xb"): BAND + STEP})),
        "high_inside.txt": (buffer_header, changed(buffer, buffer_header,
                                                   {(LATE_SLEEP_ROW, "X"): VDD - BAND + STEP})),
        "high_outside.txt": (buffer_header, changed(buffer, buffer_header,
                                                    {(LATE_SLEEP_ROW, "X"): VDD - BAND - STEP})),

        # Move a follower's awake level before sleep and after wake-up
        "before_inside.txt": (follower_header, changed(follower, follower_header,
                                                       {(BEFORE_ROW, "ab"): VDD - BAND + STEP})),
        "before_outside.txt": (follower_header, changed(follower, follower_header,
                                                        {(BEFORE_ROW, "ab"): VDD - BAND - STEP})),
        "after_inside.txt": (follower_header, changed(follower, follower_header,
                                                      {(LAST_ROW, "X"): BAND - STEP})),
        "after_outside.txt": (follower_header, changed(follower, follower_header,
                                                       {(LAST_ROW, "X"): BAND + STEP})),

        # Put the larger of two excursions on either net
        "worst_xb.txt": (buffer_header, changed(buffer, buffer_header,
                                                {(EARLY_SLEEP_ROW, "xb"): 0.16,
                                                 (LATE_SLEEP_ROW, "X"): VDD - 0.15})),
        "worst_x.txt": (buffer_header, changed(buffer, buffer_header,
                                               {(EARLY_SLEEP_ROW, "xb"): 0.15,
                                                (LATE_SLEEP_ROW, "X"): VDD - 0.16})),
    }
    for name, (header, rows) in cases.items():
        write(name, header, rows)

    # Write the inputs that cannot be judged
    garbled = [list(row) for row in buffer]
    garbled[8][5] = "0.0.1"
    write("garbled.txt", buffer_header, garbled)
    write("nets_reordered.txt", ["time", "sleep", "vddv", "vssv", "xb", "A", "X"],
          [row[:4] + [row[5], row[4], row[6]] for row in buffer])
    write("net_missing.txt", buffer_header[:-1], [row[:-1] for row in buffer])
    truncated = [list(row) for row in buffer]
    truncated[-1] = truncated[-1][:4]
    write("truncated_row.txt", buffer_header, truncated)
    write("truncated_sleep.txt", buffer_header,
          [row for row in buffer if float(row[0]) <= EARLY_SLEEP_ROW])
    write("rails_not_held.txt", buffer_header,
          [row[:2] + [volts(VDD), volts(0)] + row[4:] for row in buffer])
    (CASES / "empty.txt").write_text("")
    print("wrote empty.txt: 0 samples")
    names = sorted(cases) + ["empty.txt", "garbled.txt", "net_missing.txt",
                             "nets_reordered.txt", "rails_not_held.txt", "truncated_row.txt",
                             "truncated_sleep.txt"]

    # List what this script wrote
    listing = [f"Written by {GENERATOR} from ../kept.txt; do not edit, run it again.", ""]
    (CASES / "GENERATED").write_text("\n".join(listing + sorted(names)) + "\n")
    print(f"wrote GENERATED: {len(names)} cases")


if __name__ == "__main__":
    main()
