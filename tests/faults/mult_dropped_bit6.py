# Deliberate test bug: removes "mult=64" from the merged cascode group of trim bit 6
# (B6D VBPC BIT[6]) in the built netlist build/layout/jarro_mirror.spice and keeps its
# m=64, so that group would draw one unit's mismatch for 64 units. Run from the root of
# a copy of the project; it edits the built file in place and nothing else.

import re
import sys

PATH = "build/layout/jarro_mirror.spice"
GROUP = re.compile(r"^(X\S+ B6D VBPC BIT\[6\] VDD .*) mult=64 (m=64)$", re.MULTILINE)

print(f"dropping mult from the bit 6 cascode group in {PATH}")
with open(PATH) as handle:
    text = handle.read()
text, count = GROUP.subn(r"\1 \2", text)
if count != 1:
    sys.exit(f"expected one bit 6 cascode group with mult=64 in {PATH}, found {count}")
with open(PATH, "w") as handle:
    handle.write(text)
