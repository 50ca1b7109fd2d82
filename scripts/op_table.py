import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT_DEVICES = {"sg13_lv_nmos": "nsg13_lv_nmos", "sg13_lv_pmos": "nsg13_lv_pmos"}
COLUMNS = ["ids", "vgs", "vds", "vdss", "gm", "cjd", "cjs"]
CORNER = [".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ", ".lib cornerCAP.lib cap_typ",
          ".temp 27", ".param vdd=1.2"]


def subcircuits(path, found=None):
    """Instance lines of every subcircuit in a file and the files it includes."""
    found = {} if found is None else found
    current = None
    for line in path.read_text().splitlines():
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".include":
            subcircuits(path.parent / words[1], found)
        elif keyword == ".subckt":
            current = found.setdefault(words[1], [])
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            current.append((words[0], nodes[-1]))
    return found


def devices(found, subcircuit, prefix):
    for instance, master in found[subcircuit]:
        path = f"{prefix}.{instance}"
        if master in KIT_DEVICES:
            yield path, f"n.{path}.{KIT_DEVICES[master]}"
        elif master in found:
            yield from devices(found, master, path)


def main():
    found = subcircuits(ROOT / "circuits" / "frontend.sp")
    listed = list(devices(found, "cotton_rx", "xdut"))
    bench = (ROOT / "benches" / "op.sp").read_text()
    body = re.sub(r"(?s)\.control.*?\.endc\n", "", bench).splitlines()
    control = [".control", "set num_threads=1", "op"]
    for path, device in listed:
        values = " ".join(f"$&@{device}[{column}]" for column in COLUMNS)
        control.append(f"echo \"device {path} {values}\"")
    control.append(".endc")
    deck = [body[0]] + CORNER + [line for line in body[1:] if line != ".end"] + control + [".end"]

    run = ROOT / "build" / "op_table"
    run.mkdir(parents=True, exist_ok=True)
    (run / "run.sp").write_text("\n".join(deck) + "\n")
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    (run / ".spiceinit").write_text(spiceinit.read_text())
    environment = dict(os.environ, PDK="ihp-sg13g2", ROOT=str(ROOT))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, env=environment,
                            capture_output=True, text=True)
    rows = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("device ")]
    if result.returncode != 0 or len(rows) != len(listed):
        print(f"op_table: ngspice failed or printed {len(rows)} of {len(listed)} devices", file=sys.stderr)
        return 1

    print("# Operating point at tt\n")
    print("Written by scripts/op_table.py (make op-table) from an operating point of benches/op.sp "
          "at tt, 1.2 V, 27 C, ib = 10, schematic, with the RF and LO sources at 0 V behind 50 ohm. "
          "Cjd and Cjs are the junction capacitances that the kit computes from the junction areas "
          "and perimeters.\n")
    print("| device | Id (uA) | Vgs (V) | Vds (V) | Vdsat (V) | gm/Id (1/V) | Cjd (fF) | Cjs (fF) |")
    print("|---|---|---|---|---|---|---|---|")
    for path, *words in rows:
        ids, vgs, vds, vdss, gm, cjd, cjs = (float(word) for word in words)
        ratio = f"{gm / abs(ids):.3g}" if abs(ids) > 1e-9 else "off"
        print(f"| {path.removeprefix('xdut.')} | {1e6 * abs(ids):.4g} | {abs(vgs):.3f} | {abs(vds):.3f} | "
              f"{abs(vdss):.3f} | {ratio} | {1e15 * cjd:.3g} | {1e15 * cjs:.3g} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
