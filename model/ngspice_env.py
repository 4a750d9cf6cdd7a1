"""ngspice's set-up in a run folder: the kit's compiled device models, one thread a run."""
import os
import sys


def write_spiceinit(d):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        print("ngspice set-up: $PDK_ROOT is not set", file=sys.stderr)
        sys.exit(1)
    osdi = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for f in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        p = os.path.join(osdi, f)
        if not os.path.exists(p):
            print(f"ngspice set-up: missing model library {p}", file=sys.stderr)
            sys.exit(1)
        lines.append(f"osdi {p}")
    with open(os.path.join(d, ".spiceinit"), "w") as fh:
        fh.write("\n".join(lines) + "\n")
