# Written libraries with a cell left out

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LATCH = "sky130_fd_sc_hd__lpflow_inputisolatch_1"
OR_GATE = "sky130_fd_sc_hd__lpflow_inputiso1p_1"
TEMPLATE = re.compile(r"^[ \t]*lu_table_template\s*\(\s*\"?(\w+)\"?\s*\)\s*\{", re.MULTILINE)


def group_end(text, start):
    """Index just past the brace that closes the group opened at or after start."""
    opening = text.index("{", start)
    depth = 0
    for index in range(opening, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return index + 1
    raise ValueError("unbalanced braces")


def cut_group(text, start):
    """Text without the group that begins at start, up to the end of its closing line."""
    end = group_end(text, start)
    if text.startswith("\n", end):
        end += 1
    return text[:start] + text[end:]


def without_cell(text, cell):
    """Liberty text without one cell group and without the templates that only it used."""
    match = re.search(rf"^[ \t]*cell\s*\(\s*\"?{re.escape(cell)}\"?\s*\)\s*\{{", text,
                      re.MULTILINE)
    if not match:
        raise ValueError(f"no cell group {cell}")
    text = cut_group(text, match.start())

    # Drop every template that no table names any more
    while True:
        unused = [found for found in TEMPLATE.finditer(text)
                  if not re.search(rf"\(\s*\"?{found.group(1)}\"?\s*\)",
                                   text[:found.start()] + text[group_end(text, found.start()):])]
        if not unused:
            return text
        text = cut_group(text, unused[0].start())


def library_without(config_name, folder, cell=LATCH):
    """Copy of a committed library, under its own name in folder, without one cell."""
    source = ROOT / "liberty" / config_name / f"egcapwatch__{config_name}.lib"
    assert source.is_file(), f"{source} is missing"
    text = source.read_text()
    copy = Path(folder) / source.name
    copy.write_text(without_cell(text, cell))
    print(f"copied {source.relative_to(ROOT)} to {copy} without {cell}")
    return copy


def pending_with(text, *keys):
    """Pending text with a row added for every key."""
    return text.rstrip("\n") + "\n" + "".join(f"{key}  left out for this test\n"
                                                 for key in keys)


def pending_without(text, *keys):
    """Pending text with every row of the keys removed."""
    return "".join(line + "\n" for line in text.splitlines()
                   if not line.split() or line.split()[0] not in keys)


def liberty_key(cell, config_name):
    return f"egcapwatch:liberty:{cell}/{config_name}/present"


# Rows just past the latch's own signoff-typical row, none of which excuses it
UNLISTED = {
    "no-row": None,
    "other-config": liberty_key(LATCH, "slow-hot"),
    "other-suffix": liberty_key(LATCH, "signoff-typical").replace("/present", "/absent"),
    "other-cell": liberty_key(OR_GATE, "signoff-typical"),
    "commented": "#" + liberty_key(LATCH, "signoff-typical"),
}
