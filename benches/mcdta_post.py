# ==============================================================================
# mcdta_post.py    least gm x Rz over the six integrators
# ==============================================================================
import os
import re
import sys

NODES = ["11", "12", "21", "22", "31", "32"]


def main():
    log = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    text = open(log).read()
    values = {}
    for node in NODES:
        found = re.findall(rf"^gm_rz_{node}\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
        if len(found) != 1:
            sys.exit(f"mcdta_post: gm_rz_{node} found {len(found)} times in run.log")
        values[node] = float(found[0])
    print(f"gm_rz = {min(values.values()):.1f}")


if __name__ == "__main__":
    main()
