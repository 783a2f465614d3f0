"""Charge amplifier loop stability"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ("pm_dm_hi_deg", "pm_dm_lo_deg", "pm_cm_hi_deg", "pm_cm_lo_deg")


def subcircuit(text, name):
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text)
    if not match:
        sys.exit(f"stab: no subcircuit {name} in the netlist")
    return match[0]


def joined(text):
    return re.sub(r"\n\+", " ", text)


def loop_copy(text):
    """rdo_amp as rdo_amp_loop, with the segments' outputs and the CMFB output on new ports."""
    ota = joined(subcircuit(text, "rdo_ota")).split("\n")[0].split()[2:]
    outputs = [ota.index(pin) for pin in ("OUTP", "OUTN")]
    cmc = joined(subcircuit(text, "rdo_cmfb")).split("\n")[0].split()[2:].index("CMC")
    lines = joined(subcircuit(text, "rdo_amp")).split("\n")
    lines[0] = re.sub(r"(?i)^\.subckt\s+rdo_amp\b", ".subckt rdo_amp_loop", lines[0]) + " OTAP OTAN CMCD CMCS"
    segments, feedback = 0, 0
    for number, line in enumerate(lines):
        words = line.split()
        if words and words[0][0] in "xX" and words[-1].lower() == "rdo_ota":
            nodes = words[1:-1]
            if [nodes[outputs[0]].upper(), nodes[outputs[1]].upper()] != ["OUTP", "OUTN"]:
                sys.exit(f"stab: {words[0]} does not drive OUTP and OUTN")
            nodes[outputs[0]], nodes[outputs[1]] = "OTAP", "OTAN"
            nodes = ["CMCS" if node.upper() == "CMC" else node for node in nodes]
            lines[number] = " ".join([words[0], *nodes, words[-1]])
            segments += 1
        if words and words[0][0] in "xX" and words[-1].lower() == "rdo_cmfb":
            nodes = words[1:-1]
            if nodes[cmc].upper() != "CMC":
                sys.exit(f"stab: {words[0]} does not drive CMC")
            nodes[cmc] = "CMCD"
            lines[number] = " ".join([words[0], *nodes, words[-1]])
            feedback += 1
    if segments != 2 or feedback != 1:
        sys.exit(f"stab: found {segments} OTA segments and {feedback} CMFB in rdo_amp, not 2 and 1")
    if re.search(r"(?i)\bCMC\b", "\n".join(lines[1:])):
        sys.exit("stab: a device on CMC is on neither side of the break")
    lines[-1] = ".ends rdo_amp_loop"
    return "\n".join(lines)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "/tmp/stab"))
    folder.mkdir(parents=True, exist_ok=True)
    netlist = os.environ.get("SIGNOFF_NETLIST")
    header = os.environ.get("SIGNOFF_HEADER")

    # Take the cells from signoff, or from the sources when run by hand
    if netlist:
        cells = Path(netlist).read_text()
        top = [f'.include "{header}"', f'.include "{netlist}"']
    else:
        print("stab: no SIGNOFF_NETLIST, so the sources and the typical corner are used")
        kit = os.environ.get("PDK_ROOT")
        if not kit:
            sys.exit("stab: PDK_ROOT is not set, so the kit's models can't be found")
        (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
        cells = "\n".join((ROOT / "ip" / name).read_text() for name in ("rdo_ota.spice", "rdo_cmfb.spice", "rdo_amp.spice"))
        top = [f".lib {kit}/sky130A/libs.tech/combined/sky130.lib.spice tt", ".options gmin=1e-15",
               f".include {ROOT}/ip/rdo_bias.spice", f".include {ROOT}/ip/rdo_refdiv.spice", f".include {ROOT}/ip/rdo_amp.spice"]

    # Build the deck from the fixture and the stab deck, less their own includes
    fixture = (ROOT / "benches" / "amp_fixture.spice").read_text()
    deck = (ROOT / "benches" / "stab.sp").read_text()
    own = re.compile(r"(?im)^\.include\s.*\n")
    rest = re.sub(r"(?im)^\.end\s*$", "", own.sub("", "\n".join(deck.split("\n")[1:])))
    body = [deck.split("\n")[0], *top, loop_copy(cells), own.sub("", fixture), rest]

    # Put the corner's supply last, since the last .param wins
    if netlist:
        body.append(f".param vdd={os.environ['SIGNOFF_VDD']}")
    body.append(".end")
    path = folder / "stab_run.sp"
    path.write_text("\n".join(body) + "\n")
    print("stab: running", path)

    # Run it, pass its log on, and fail on an error or a missing margin
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "stab_run.log").write_text(log)
    print(log)
    errors = [line for line in log.split("\n") if re.match(r"\s*(Error|error:|Fatal)", line) or "aborted" in line]
    missing = [name for name in FIGURES if not re.search(rf"(?m)^{name} = \S", log)]
    if done.returncode or errors:
        sys.exit(f"stab: ngspice failed: {(errors or [done.returncode])[0]}")
    if missing:
        sys.exit(f"stab: no margin for {', '.join(missing)}")


if __name__ == "__main__":
    main()
