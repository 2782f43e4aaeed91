"""ROUBIQ op (command bench): the operating point of the whole macro at the corner that
signoff sets, with every device's headroom and a check for floating gates (findings R5
and R6).

One ngspice run: $SIGNOFF_HEADER, $SIGNOFF_NETLIST and the macro in
benches/fixture.spice (PD low, the input source at REF), an operating point, and for
every MOSFET of the macro its vds, vdsat and id. The devices are found by walking the
hierarchy from the bench's XDUT through the subcircuits of $SIGNOFF_NETLIST and of
spice/ (so an extracted block, whose devices are renumbered, is walked the same way).

Headroom of a device: |vds| - |vdsat|. It is judged for every device that carries
current (|id| > 10 nA) and is neither a diode (drain on its gate), nor in TRIODE below
(the few devices that the sheets run out of saturation on purpose: triode stacks, the
start-up's switches and the BIAS_OK comparator), nor in pd_logic, which is logic, nor
a unit below the top of a series stack (one long composite device, judged by its top
unit). Prints the least headroom of
each block (op_hr_BLOCK_mv) and of all (op_hr_min_mv), with the device in the log.

Floating gates: every MOSFET gate, after flattening, must reach a drain or source, a
resistor, or a pin that the bench drives; floating_gates counts those that do not.

Exits non-zero when the simulation fails, the macro is off (VDD current under 100 uA),
or a device's figures cannot be read."""
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from roubiq_meas import SpiceError, command_env, logical_lines, macro_deck, run_deck  # noqa: E402

# Devices out of saturation by design: (subcircuit, device), each with the reason on
# its sheet. pd_logic is logic and is not judged at all.
TRIODE = {
    ("cgm_bias", "xmp9a"),      # VCP from a triode-plus-diode pair
    ("cgm_bias", "xmpr1"),      # start-up reference, gated by PD: a switch
    ("cgm_bias", "xmn10b"),     # start-up sense: pulls SU to VSS once the core is on
    ("cgm_bias", "xmp14"),      # BIAS_OK comparator: its reference current source and
    ("cgm_bias", "xmp15"),      # cascode drive CMP, which rails once the core is on
    ("cgm_bias", "xmp17"),      # BIAS_OK hysteresis current, switched by MP18
    ("cgm_bias", "xmp18"),      # hysteresis switch
}
LOGIC = {"pd_logic"}
BLOCKS = {"zc_cfta": "zc_cfta", "cgm_bias": "cgm_bias", "out_stage": "out_stage",
          "pd_logic": "pd_logic"}
DRIVEN = {"vdd", "0", "vss", "vin", "vins", "ref", "refs", "pd", "lpout", "ihp", "ibp1",
          "ibp2", "ibs", "iap"}


def die(msg):
    print(f"op: {msg}", file=sys.stderr)
    sys.exit(1)


def subckts(text):
    """{name: (ports, [(inst, nets, model)])} of every .subckt in text."""
    found, cur = {}, None
    for ln in logical_lines(text):
        tok = ln.split()
        if not tok or tok[0].startswith("*"):
            continue
        key = tok[0].lower()
        if key == ".subckt":
            cur = tok[1].lower()
            found[cur] = ([t.lower() for t in tok[2:] if "=" not in t], [])
        elif key.startswith(".ends"):
            cur = None
        elif cur and key[0] == "x":
            first = next((i for i, t in enumerate(tok) if "=" in t), len(tok))
            found[cur][1].append((key, [t.lower() for t in tok[1:first - 1]],
                                  tok[first - 1].lower()))
    return found


def walk(defs, name, path, nets, block, out):
    """Append (path, model, {pin: flat net}, block, device) of every kit device."""
    ports, insts = defs[name]
    if block is None and name in BLOCKS:
        block = BLOCKS[name]
    for inst, conn, model in insts:
        flat = [nets.get(c, f"{path}.{c}") for c in conn]
        if model in defs:
            sub_ports = defs[model][0]
            if len(sub_ports) != len(flat):
                die(f"{path}.{inst}: {len(flat)} nets for {model}'s {len(sub_ports)} ports")
            walk(defs, model, f"{path}.{inst}", dict(zip(sub_ports, flat)),
                 block, out)
        elif model.startswith("sky130_fd_pr__"):
            out.append((f"{path}.{inst}", model, flat, block or name, inst, name))
        else:
            die(f"{path}.{inst}: unknown subcircuit {model}")


def main():
    try:
        out, header, netlist = command_env()
    except SpiceError as e:
        die(str(e))
    # ngspice cannot address an instance-array name such as XM1_1[1] in @m...[vds]:
    # the deck simulates a copy whose instance names have their brackets replaced.
    text = re.sub(r"^(X\S*?)\[(\d+)\]", r"\1_\2_", netlist.read_text(), flags=re.M | re.I)
    netlist = out / "op_cells.spice"
    out.mkdir(parents=True, exist_ok=True)
    netlist.write_text(text)
    defs = subckts(text)
    for f in ("spice/roubiq_core.spice", "spice/roubiq.spice"):
        for name, body in subckts((ROOT / f).read_text()).items():
            defs.setdefault(name, body)      # a drawn block's extraction comes first
    if "roubiq" not in defs:
        die("no .subckt roubiq")
    top = ["vdd", "0", "vin", "ref", "pd", "lpout", "ihp", "ibp1", "ibp2", "ibs", "iap"]
    devs = []
    walk(defs, "roubiq", "xdut", dict(zip(defs["roubiq"][0], top)), None, devs)
    mos = [d for d in devs if "fet" in d[1]]
    if not mos:
        die("no MOSFET found under XDUT")

    # Floating gates: a gate net must reach a drain or source, a resistor or a pin.
    tied = set(DRIVEN)
    for path, model, pins, *_ in devs:
        if "fet" in model:
            tied.update((pins[0], pins[2]))
        elif "res" in model:
            tied.update(pins[:2])
    floating = sorted({d[2][1] for d in mos if d[2][1] not in tied})

    lets = []
    for k, (path, model, *_rest) in enumerate(mos):
        vec = f"@m.{path}.m{model}"
        for p in ("vds", "vdsat", "id"):
            lets.append(f"let {p}{k} = {vec}[{p}]")
        lets.append(f'echo "dev {k} $&vds{k} $&vdsat{k} $&id{k}"')
    deck = macro_deck("op", header, netlist, ROOT / "benches/fixture.spice",
                      "\n".join(lets))
    try:
        stdout = run_deck(deck, out, "op.sp")
    except SpiceError as e:
        die(str(e))
    vals = {int(m.group(1)): tuple(float(x) for x in m.group(2, 3, 4)) for m in
            re.finditer(r"^dev (\d+) (\S+) (\S+) (\S+)\s*$", stdout, re.M)}
    if sorted(vals) != list(range(len(mos))):
        die(f"read {len(vals)} devices' figures for {len(mos)} MOSFETs")
    # Drain and source by the operating point: an extraction names the two ends of each
    # finger of a device its own way round (alternate fingers face opposite ways), so
    # a pin list is turned to put the drain where an n device's higher and a p device's
    # lower end is. Parallel fingers then read alike, and a stack reads as one.
    for k, (path, model, pins, *_r) in enumerate(mos):
        if not all(np.isfinite(vals[k])):
            die(f"{path}: no finite vds, vdsat, id")
        if vals[k][0] * (1 if "nfet" in model else -1) < 0:
            mos[k] = (path, model, [pins[2], pins[1], pins[0]] + list(pins[3:]), *_r)
    # A unit below the top of a series stack (its drain is the source of a device on
    # the same gate) is part of one long composite device: only the top unit is judged.
    stacked = {(p[2], p[1]) for _, m, p, *_r in mos}
    worst, low = {}, []
    for k, (path, model, pins, block, inst, sub) in enumerate(mos):
        vds, vdsat, i_d = vals[k]
        if (abs(i_d) < 10e-9 or pins[0] == pins[1] or (sub, inst) in TRIODE
                or block in LOGIC or (pins[0], pins[1]) in stacked):
            continue
        hr = (abs(vds) - abs(vdsat)) * 1e3
        if hr < 90:
            low.append((hr, path, i_d))
        if block not in worst or hr < worst[block][0]:
            worst[block] = (hr, path)
    for hr, path, i_d in sorted(low)[:20]:
        print(f"# under 90 mV: {path} {hr:.1f} mV at {i_d * 1e6:.3f} uA")
    if len(low) > 20:
        print(f"# and {len(low) - 20} more devices under 90 mV")
    for block, (hr, path) in sorted(worst.items()):
        print(f"# least headroom in {block}: {path}, {hr:.1f} mV")
        print(f"op_hr_{block}_mv = {hr:.2f}")
    hr, path = min(worst.values())
    print(f"op_hr_min_mv = {hr:.2f}")
    for net in floating:
        print(f"# floating gate net: {net}")
    print(f"floating_gates = {len(floating)}")


if __name__ == "__main__":
    main()
