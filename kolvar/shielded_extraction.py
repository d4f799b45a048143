"""The project's own shielded extraction of the drawn core (review R25): `make extract-shielded`.

Magic's sky130A deck puts the MIM plane (cap1) after metal4 in its extraction `planeorder`, so
metal4 over a MIM's top plate gets metal4-to-metal3 overlap capacitance across every MIM, while the
kit's MIM model (area only) already holds the plates' capacitance and the top plate shields metal3
from metal4. The sign-off's extraction keeps that deck as it is. This script makes the project's
own extraction beside it, from a copy of the kit's deck whose one change puts cap1 between metal3
and metal4 in `planeorder`:

1. build/shielded/sky130A.tech: the copy, with the change printed as a diff. It fails when the
   planeorder lines are not as expected (cap1, metal3 and metal4 once each, cap1 after metal4).
2. Magic in batch (the kit's magicrc, then kolvar/shielded_extraction.tcl) extracts the flattened
   core, capacitance only, twice: with the copy (build/shielded/shielded/) and, as the control of
   this flow, with the kit's deck itself (build/shielded/kit/). The control must give the
   sign-off's total within 2% (`make extract` writes that netlist,
   build/extracted/kolvar_core.spice), so the difference between the two is the plane order's.
3. build/shielded/kolvar_core.spice: `.subckt kolvar_core` with the schematic's ports in the
   schematic's order, net names flattened as the sign-off's are (a block's net x1/n becomes x1_n;
   the pair's and the output block's labels are the core's own nets), the same device cards as
   the sign-off's netlist, the capacitors sorted by their nets (Magic's order changes from run to
   run). Nets that carry no label keep Magic's generated names (a_X_Y#); nothing probes them.
   Every core node that a bench or script probes (xdut.xmacro.xcore.NAME) must be found.
4. Prints the total wiring capacitance of the three extractions and the capacitance across Cblk
   (g1-G), C1 (D-OUT) and from g1 to S.

Any failure (Magic missing, no output, a port or a probed node missing, other devices) exits
non-zero.

    python3 -m kolvar.shielded_extraction
"""
import collections
import difflib
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "build" / "shielded"
LAYOUT = ROOT / "build" / "layout"
SIGNOFF_NETLIST = ROOT / "build" / "extracted" / "kolvar_core.spice"
SCHEMATIC = ROOT / "spice" / "kolvar_core.spice"
TCL = Path(__file__).with_suffix(".tcl")
CELL = "kolvar_core"
FLAT = "kolvar_core_flat"
# The control (kit deck, this flow) must give the sign-off's total within this share.
CONTROL_TOLERANCE = 0.02
# The pairs printed for the record (review R25): the MIMs whose plates metal4 crosses.
PAIRS = [("g1", "G", "Cblk (g1-G)"), ("D", "OUT", "C1 (D-OUT)"), ("g1", "S", "g1-S")]

PLANEORDER = re.compile(r"^(\s*planeorder\s+)(\S+)(\s+)(\d+)(\s*)$")
UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class ExtractionError(RuntimeError):
    """The shielded extraction cannot be made or does not hold what it must."""


# --- 1. the deck -------------------------------------------------------------------------------

def shielded_deck(text):
    """The kit's deck with cap1 moved between metal3 and metal4 in `planeorder`, the planes after
    it renumbered so that the order stays 0, 1, 2 ... Raises ExtractionError unless the deck has
    one planeorder block that names metal3, metal4 and cap1 once each, with cap1 after metal4."""
    lines = text.splitlines(keepends=True)
    found = [(i, PLANEORDER.match(line.rstrip("\n"))) for i, line in enumerate(lines)]
    found = [(i, m) for i, m in found if m]
    if not found:
        raise ExtractionError("the kit's Magic deck has no planeorder lines")
    first, last = found[0][0], found[-1][0]
    if [i for i, _ in found] != list(range(first, last + 1)):
        raise ExtractionError("the planeorder lines of the kit's deck are not one block "
                              f"(lines {first + 1} to {last + 1}): not the deck this script knows")
    order = {m.group(2): int(m.group(4)) for _, m in found}
    names = [m.group(2) for _, m in found]
    for plane in ("metal3", "metal4", "cap1"):
        if names.count(plane) != 1:
            raise ExtractionError(f"planeorder names {plane} {names.count(plane)} times, not once")
    if sorted(order.values()) != list(range(len(order))):
        raise ExtractionError(f"planeorder numbers are not 0 to {len(order) - 1}: {order}")
    if not order["metal3"] < order["metal4"] < order["cap1"]:
        raise ExtractionError(
            f"planeorder does not put cap1 after metal4 (metal3 {order['metal3']}, metal4 "
            f"{order['metal4']}, cap1 {order['cap1']}): not the deck that review R25 describes")
    ranked = sorted(order, key=order.get)
    ranked.remove("cap1")
    ranked.insert(ranked.index("metal3") + 1, "cap1")
    new_number = {plane: n for n, plane in enumerate(ranked)}
    out = list(lines)
    for i, m in found:
        end = "\n" if lines[i].endswith("\n") else ""
        out[i] = f"{m.group(1)}{m.group(2)}{m.group(3)}{new_number[m.group(2)]}{m.group(5)}{end}"
    # The one change: the order of the planes is the old one with cap1 moved, nothing else.
    old_rest = [p for p in sorted(order, key=order.get) if p != "cap1"]
    new_rest = [p for p in ranked if p != "cap1"]
    if old_rest != new_rest or sum(a != b for a, b in zip(lines, out)) == 0:
        raise ExtractionError("the planeorder change moved more than cap1")
    return "".join(out)


def write_deck(kit_deck, path):
    """Write the shielded deck to `path`; print the diff against the kit's deck."""
    text = kit_deck.read_text()
    new = shielded_deck(text)
    diff = list(difflib.unified_diff(text.splitlines(), new.splitlines(),
                                     fromfile=str(kit_deck), tofile=str(path), lineterm="", n=1))
    changed = [d for d in diff if d[:1] in "+-" and not d.startswith(("+++", "---"))]
    if not changed or not all(PLANEORDER.match(d[1:]) for d in changed):
        raise ExtractionError("the deck's diff touches more than planeorder lines")
    print(f"shielded deck: {path}, the kit's deck with cap1 (the MIM plane) between metal3 and "
          "metal4 in planeorder; its whole diff:")
    print("\n".join(diff), flush=True)
    path.write_text(new)


# --- 2. Magic ----------------------------------------------------------------------------------

def run_magic(deck, folder):
    """One flat, capacitance-only extraction of the drawn core with `deck`, in `folder`.
    Returns the text of the netlist that ext2spice wrote."""
    if shutil.which("magic") is None:
        raise ExtractionError("magic is not on PATH")
    rc = Path(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    if not rc.is_file():
        raise ExtractionError(f"the kit's magicrc is missing: {rc}")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    env = dict(os.environ, KOLVAR_TECH=str(deck), KOLVAR_LAYOUT=str(LAYOUT))
    command = ["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(TCL)]
    done = subprocess.run(command, cwd=folder, env=env, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / "magic.log").write_text(log)
    netlist = folder / f"{FLAT}.spice"
    if done.returncode != 0 or "kolvar extraction done" not in log or not netlist.is_file():
        tail = "\n".join(log.splitlines()[-20:])
        raise ExtractionError(f"Magic's extraction with {deck} failed (exit {done.returncode}; "
                              f"log {folder / 'magic.log'}):\n{tail}")
    if f"kolvar extraction deck: {deck}" not in log:
        raise ExtractionError(f"Magic did not say that it loaded {deck}")
    return netlist.read_text()


# --- 3. the netlist ----------------------------------------------------------------------------

def value(text):
    """A SPICE number with an optional scale suffix (Magic writes 1.2f, the sign-off 1.2e-15)."""
    m = re.fullmatch(r"([-+0-9.eE]+)([afpnum]?)", text)
    if not m:
        raise ExtractionError(f"not a SPICE number: {text}")
    return float(m.group(1)) * UNITS.get(m.group(2), 1.0)


def cards(text):
    """Logical lines of a netlist, continuation lines joined, comments dropped."""
    out = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            out.append(line.split(" $")[0].rstrip())
    return out


def subckt_ports(text, name):
    for line in cards(text):
        f = line.split()
        if f[0].lower() == ".subckt" and f[1].lower() == name.lower():
            return [p for p in f[2:] if "=" not in p]
    raise ExtractionError(f"no .subckt {name}")


def schematic_subckts():
    """{subcircuit name, lowercased: (its ports, its device cards as word lists)} of spice/."""
    found = {}
    for path in sorted(SCHEMATIC.parent.glob("*.spice")):
        body = None
        for line in cards(path.read_text()):
            f = line.split()
            if f[0].lower() == ".subckt":
                body = []
                found[f[1].lower()] = ([p for p in f[2:] if "=" not in p], body)
            elif f[0].lower() == ".ends":
                body = None
            elif body is not None:
                body.append(f)
    if CELL not in found:
        raise ExtractionError(f"spice/ holds no .subckt {CELL}")
    return found


def schematic_names():
    """{cell of a block: its instance name in the core's schematic} (kolvar_dac: XDAC), and
    {lowercased: spelling} of the schematic's net names of the core, a block's inner nets
    flattened as the sign-off flattens them (XDAC's pdb: xdac_pdb)."""
    subckts = schematic_subckts()

    def terminals(card):
        words = [w for w in card[1:] if "=" not in w]
        return words[:-1]                     # the last word is the model or the subcircuit

    blocks, nets = {}, {}
    for card in subckts[CELL][1]:
        words = [w for w in card[1:] if "=" not in w]
        if card[0][0].lower() == "x" and words and words[-1].lower() in subckts:
            blocks[words[-1].lower()] = card[0]
        for net in terminals(card):
            nets.setdefault(net.lower(), net)
    for cell, inst in blocks.items():
        ports, body = subckts[cell]
        inner = {n.lower() for card in body for n in terminals(card)} - {p.lower() for p in ports}
        for net in inner:
            nets.setdefault(f"{inst}_{net}".lower(), f"{inst}_{net}".lower())
    return blocks, nets


def layout_uses():
    """{use id: cell} of the drawn core's top cell (build/layout/kolvar_core.mag)."""
    mag = LAYOUT / f"{CELL}.mag"
    uses = dict((m.group(2), m.group(1)) for m in
                re.finditer(r"^use\s+(\S+)\s+(\S+)", mag.read_text(), re.M))
    if not uses:
        raise ExtractionError(f"{mag} places no blocks")
    return uses


def rename(flat_text, uses, blocks, nets):
    """Magic's flat netlist as .subckt kolvar_core with the sign-off's way of naming nets: a label
    of a block that the schematic instantiates (kolvar_dac as XDAC) becomes xdac_label; a label of
    a block that is part of the core itself (the pair, the output block) is the core's net; the
    schematic's spelling is kept where the names agree but for case."""
    lines = flat_text.splitlines()
    header = next((i for i, l in enumerate(lines) if l.lower().startswith(f".subckt {FLAT}")), None)
    if header is None:
        raise ExtractionError(f"Magic's netlist has no .subckt {FLAT}")
    names = {}

    def name(node):
        if node in names:
            return names[node]
        new = node
        parts = re.split(r"[./]", node, maxsplit=1)
        if len(parts) == 2 and parts[0] in uses:
            cell = uses[parts[0]]
            inst = blocks.get(cell.lower())
            rest = re.sub(r"[./]", "_", parts[1])
            new = f"{inst.lower()}_{rest}" if inst else rest
        new = nets.get(new.lower(), new)
        names[node] = new
        return new

    out = ["* kolvar_core, extracted by Magic with the project's shielded deck (review R25):",
           "* a copy of the kit's sky130A deck with the MIM plane (cap1) between metal3 and metal4",
           "* in planeorder. Flat, capacitance only. Made by python3 -m kolvar.shielded_extraction",
           "* (make extract-shielded) from build/layout/kolvar_core.mag; never edited by hand."]
    caps = []
    for line in cards("\n".join(lines[header:])):
        f = line.split()
        head = f[0].lower()
        if head == ".subckt":
            out.append(" ".join([".subckt", CELL] + f[2:]))
        elif head == ".ends":
            # Magic writes the capacitors in an order of its own that changes from run to run:
            # sorted by their nets (a capacitor has no direction), the netlist is the same each run.
            caps.sort(key=lambda c: (c[0].lower(), c[1].lower(), c[2]))
            out += [" ".join([f"C{i}"] + list(c)) for i, c in enumerate(caps)]
            out.append(f".ends {CELL}")
        elif head[0] == "x":
            model = next(i for i, w in enumerate(f) if w.startswith("sky130_fd_pr__"))
            out.append(" ".join([f[0]] + [name(n) for n in f[1:model]] + f[model:]))
        elif head[0] == "c" and len(f) == 4:
            a, b = sorted((name(f[1]), name(f[2])), key=str.lower)
            caps.append((a, b, f[3]))
        else:
            raise ExtractionError(f"Magic's netlist holds a card this script does not know: {line}")
    if len(set(names.values())) != len(names):
        twice = [n for n, k in collections.Counter(names.values()).items() if k > 1]
        raise ExtractionError(f"two nets would share a name after flattening: {twice}")
    return "\n".join(out) + "\n"


def devices(text):
    """The device cards as (model, parameters), node names left out: a multiset."""
    found = collections.Counter()
    for line in cards(text):
        f = line.split()
        if f[0][0].lower() == "x":
            model = next(i for i, w in enumerate(f) if w.startswith("sky130_fd_pr__"))
            found[" ".join(f[model:])] += 1
    return found


def capacitance(text):
    """{frozenset of the two nets: farads}, every C card of a netlist summed by pair."""
    pairs = collections.Counter()
    for line in cards(text):
        f = line.split()
        if f[0][0].lower() == "c":
            pairs[frozenset((f[1].lower(), f[2].lower()))] += value(f[3])
    return pairs


def probed_nodes():
    """Core nodes that the benches and scripts probe by name (xdut.xmacro.xcore.NAME)."""
    found = set()
    for path in list((ROOT / "benches").glob("*.cir")) + list((ROOT / "kolvar").glob("*.py")):
        if path.resolve() == Path(__file__).resolve():
            continue
        found |= {m.lower() for m in re.findall(r"xdut\.xmacro\.xcore\.(\w+)", path.read_text(), re.I)}
    return found


def check(netlist, reference):
    """The shielded netlist against the schematic's ports and the sign-off's netlist."""
    schematic_ports = subckt_ports(SCHEMATIC.read_text(), CELL)
    ports = subckt_ports(netlist, CELL)
    if ports != schematic_ports:
        raise ExtractionError(f"ports {ports} are not the schematic's {schematic_ports}")
    nodes = set()
    for line in cards(netlist):
        f = line.split()
        if f[0][0].lower() == "x":
            nodes |= {n.lower() for n in f[1:next(i for i, w in enumerate(f)
                                                   if w.startswith("sky130_fd_pr__"))]}
        elif f[0][0].lower() == "c":
            nodes |= {f[1].lower(), f[2].lower()}
    missing = sorted(probed_nodes() - nodes)
    if missing:
        raise ExtractionError(f"nodes that the benches probe are missing: {missing}")
    ours, theirs = devices(netlist), devices(reference)
    if ours != theirs:
        extra, lacking = ours - theirs, theirs - ours
        raise ExtractionError(f"the devices differ from the sign-off's extraction: only here "
                              f"{dict(extra)}, only there {dict(lacking)}")
    return sum(ours.values())


# --- 4. the figures ----------------------------------------------------------------------------

def report(label, pairs):
    total = sum(pairs.values()) * 1e15
    each = "  ".join(f"{what} {pairs.get(frozenset((a.lower(), b.lower())), 0.0) * 1e15:6.1f} fF"
                     for a, b, what in PAIRS)
    print(f"  {label:<44} total {total:7.1f} fF  {each}")
    return total


def main():
    if not os.environ.get("PDK_ROOT"):
        raise ExtractionError("PDK_ROOT is not set")
    kit_deck = Path(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "magic", "sky130A.tech")
    if not kit_deck.is_file():
        raise ExtractionError(f"the kit's Magic deck is missing: {kit_deck}")
    if not (LAYOUT / f"{CELL}.mag").is_file():
        raise ExtractionError(f"{LAYOUT / (CELL + '.mag')} is missing: run make layout")
    if not SIGNOFF_NETLIST.is_file():
        raise ExtractionError(f"{SIGNOFF_NETLIST} is missing: run make extract")
    OUT.mkdir(parents=True, exist_ok=True)
    deck = OUT / "sky130A.tech"
    write_deck(kit_deck, deck)

    uses = layout_uses()
    blocks, nets = schematic_names()
    shielded = rename(run_magic(deck, OUT / "shielded"), uses, blocks, nets)
    control = rename(run_magic(kit_deck, OUT / "kit"), uses, blocks, nets)
    reference = SIGNOFF_NETLIST.read_text()
    count = check(shielded, reference)
    check(control, reference)
    path = OUT / f"{CELL}.spice"
    path.write_text(shielded)
    print(f"wrote {path.relative_to(ROOT)}: {count} devices (as in the sign-off's extraction), "
          f"ports {' '.join(subckt_ports(shielded, CELL))}")

    print("wiring capacitance of the drawn core (every C card), and across three MIMs:")
    ours = report("shielded extraction (cap1 under metal4)", capacitance(shielded))
    kit = report("this flow with the kit's deck (control)", capacitance(control))
    magic = report("sign-off's extraction (build/extracted)", capacitance(reference))
    print(f"  shielded against the sign-off's: {ours - magic:+.1f} fF ({ours / magic:.1%} of it)")
    if abs(kit - magic) > CONTROL_TOLERANCE * magic:
        raise ExtractionError(f"the control ({kit:.1f} fF) is not the sign-off's total "
                              f"({magic:.1f} fF) within {CONTROL_TOLERANCE:.0%}: this flow differs "
                              "from the sign-off's by more than the plane order")


if __name__ == "__main__":
    try:
        main()
    except (ExtractionError, OSError, KeyError, StopIteration) as err:
        sys.exit(f"shielded extraction failed: {err}")
