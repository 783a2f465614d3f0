"""Charge amplifier loop stability"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ("pm_dm_hi_deg", "pm_dm_lo_deg", "pm_cm_hi_deg", "pm_cm_lo_deg")
SEGMENTS = ("XOTAA", "XOTAB")
FEEDBACK = "XCMFB"
OUTPUTS = {"OUTP": "OTAP", "OUTN": "OTAN"}
NET_COUNTS = {"c": 2, "d": 2, "i": 2, "l": 2, "m": 4, "r": 2, "v": 2}


def subcircuits(text):
    """Ports and device lines of every subcircuit in a netlist, keyed by lower-case name."""
    cells, current = {}, None
    for number, line in enumerate(re.sub(r"\n[ \t]*\+", " ", text).split("\n"), 1):
        words = re.sub(r"\s[$;].*", "", line).split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current:
                sys.exit(f"stab: subcircuit {words[1]} is defined inside {current} (line {number})")
            current = words[1].lower()
            ports = [word for word in words[2:] if "=" not in word]
            cells[current] = (ports, [], len(ports) != len(words) - 2)
        elif keyword == ".ends":
            current = None
        elif current:
            cells[current][1].append(words)
    return cells


def device_nets(words):
    """Nets of one device line, and the words after them."""
    kind = words[0][0].lower()
    if kind == "x":
        end = next((k for k, word in enumerate(words) if "=" in word), len(words))
        if end < len(words) and words[end].startswith("="):
            end -= 1
        if end >= 3:
            return words[1:end - 1], words[end - 1:]
    elif kind in NET_COUNTS and len(words) > NET_COUNTS[kind] + 1:
        return words[1:1 + NET_COUNTS[kind]], words[1 + NET_COUNTS[kind]:]
    sys.exit(f"stab: can't tell the nets of device line '{' '.join(words)}'")


def flatten(cells, name, prefix="", connections=None):
    """Devices of a subcircuit, with its instances of the netlist's own subcircuits expanded."""
    ports, body, parameters = cells[name]
    if parameters:
        sys.exit(f"stab: subcircuit {name} has parameters, which the flattening can't pass on")
    connections = connections or {port.upper(): port for port in ports}
    devices = []
    for words in body:
        if words[0].startswith("."):
            sys.exit(f"stab: can't flatten the line '{' '.join(words)}' of {name}")
        nets, rest = device_nets(words)
        nets = [connections.get(net.upper(), net if net.lower() in ("0", "gnd") else prefix + net) for net in nets]
        child = rest[0].lower()
        if words[0][0] in "xX" and child in cells:
            if len(rest) > 1:
                sys.exit(f"stab: instance {words[0]} of {name} has parameters, which the flattening can't pass on")
            if len(nets) != len(cells[child][0]):
                sys.exit(f"stab: instance {words[0]} of {name} has {len(nets)} nets, and {child} has {len(cells[child][0])} ports")
            inner = {port.upper(): net for port, net in zip(cells[child][0], nets)}
            devices += flatten(cells, child, f"{prefix}{words[0]}_", inner)
        else:
            devices.append((f"{words[0][0]}{prefix}{words[0]}" if prefix else words[0], nets, rest))
    return devices


def loop_copy(text):
    """rdo_amp as rdo_amp_loop, with the segments' outputs and the CMFB output on new ports."""
    cells = subcircuits(text)
    if "rdo_amp" not in cells:
        sys.exit("stab: no subcircuit rdo_amp in the netlist")
    ports = cells["rdo_amp"][0]
    devices = flatten(cells, "rdo_amp")
    names = [name.upper() for name, _, _ in devices]
    if len(set(names)) != len(names):
        sys.exit("stab: two devices of the flattened rdo_amp share a name")
    taken = {net.upper() for _, nets, _ in devices for net in nets} | {port.upper() for port in ports}
    if taken & {"OTAP", "OTAN", "CMCD", "CMCS"}:
        sys.exit("stab: rdo_amp already has a net named OTAP, OTAN, CMCD or CMCS")

    # Split OUTP, OUTN and CMC by the devices on them
    # Capacitors decide no side. Each stays on the net it was extracted on, and
    # the rest of CMC becomes CMCS, so the wire loads the sinks' side of the break.
    drains = {(segment, output): 0 for segment in SEGMENTS for output in OUTPUTS}
    sides = {"CMCD": 0, "CMCS": 0}
    lines = []
    for name, nets, rest in devices:
        upper = [net.upper() for net in nets]
        if name[0] not in "cC":
            owners = {segment for segment in SEGMENTS for net in upper if net.startswith(segment + "_")}
            if owners and set(upper) & set(OUTPUTS):
                if len(owners) > 1:
                    sys.exit(f"stab: {name} touches nets of both segments, so its side can't be told")
                segment = owners.pop()
                for output in set(upper) & set(OUTPUTS):
                    drains[segment, output] += 1
                nets = [OUTPUTS.get(net.upper(), net) for net in nets]
            if "CMC" in upper:
                side = "CMCD" if any(net.startswith(FEEDBACK + "_") for net in upper) else "CMCS"
                sides[side] += 1
                nets = [side if net.upper() == "CMC" else net for net in nets]
        nets = ["CMCS" if net.upper() == "CMC" else net for net in nets]
        lines.append(" ".join([name, *nets, *rest]))

    # Check that every loop was cut
    missing = [f"{segment} on {output}" for (segment, output), count in drains.items() if not count]
    if missing:
        sys.exit(f"stab: no output device found for {', '.join(missing)}")
    if not sides["CMCD"] or not sides["CMCS"]:
        sys.exit(f"stab: CMC has {sides['CMCD']} devices of {FEEDBACK} and {sides['CMCS']} others, and each side needs one")
    moved = ", ".join(f"{count} of {segment} on {output}" for (segment, output), count in drains.items())
    print(f"stab: {len(devices)} devices in the flat rdo_amp; output devices {moved}; "
          f"{sides['CMCD']} on CMCD and {sides['CMCS']} on CMCS")
    header = f".subckt rdo_amp_loop {' '.join(ports)} OTAP OTAN CMCD CMCS"
    return "\n".join([header, *lines, ".ends rdo_amp_loop"])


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
