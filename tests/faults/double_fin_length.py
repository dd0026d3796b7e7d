# ----------------------------------------------------------------------------
# double_fin_length.py  deliberate test bug: INVx1 M0 at twice its length
# ----------------------------------------------------------------------------
# This is a deliberate test bug. It doubles L of M0, the only pull-down of
# INVx1_ASAP7_75t_R, in the prepared copy build/netlist/R.sp, so that the
# rebuilt library no longer matches the kit's netlist that signoff simulates.

import re
import sys

PATH = sys.argv[1] if len(sys.argv) > 1 else "build/netlist/R.sp"

with open(PATH) as handle:
    text = handle.read()

start = re.search(r"^\.subckt INVx1_ASAP7_75t_R\s", text, re.MULTILINE)
if not start:
    sys.exit("INVx1_ASAP7_75t_R not found in " + PATH)
end = text.index("\n.ends", start.end())
body = text[start.start():end]
damaged, count = re.subn(r"^(NM0\s.*?\sL=)(\S+)", lambda m: m.group(1) + f"{2 * float(m.group(2)):.6g}",
                         body, count=1, flags=re.MULTILINE)
if count != 1:
    sys.exit("M0 of INVx1_ASAP7_75t_R not found in " + PATH)
with open(PATH, "w") as handle:
    handle.write(text[:start.start()] + damaged + text[end:])
print(f"{PATH}: INVx1_ASAP7_75t_R M0 length doubled")
