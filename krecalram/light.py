"""Lighter forms of the parts of a slice deck that no access reaches or that hold a constant.

A slice cycle costs in proportion to the devices that ngspice evaluates (the
note on the sign-off's CPU profile in doc/), so a deck leaves out what cannot
move in it:

- rows that no access of the deck selects keep only the devices that hang on
  the shared PULSE net and on their own WL, held as an unselected row holds
  them (pass devices off, WL held low by the row's own hold device);
- a register of the control whose pin holds one level through the whole deck
  keeps only its output inverter, its input tied to the rail that gives that
  level, and its four clock gates as a capacitor on each clock phase.

Each form is written from the cells' own netlist (the one signoff gives the
bench), so its kept devices carry their drawn sizes and junctions. The check of
each form against the full slice is recorded in the note on the sign-off's CPU
profile in doc/.
"""

from .deck import subckt_lines
from .loads import CLOCK_LOAD_PER_REGISTER

# Levels of a decoder row's inner nets while the row is not selected: the row's
# NOR of its two predecode lines is low, its inverse high
IDLE_ROW_LEVELS = {"sel": "vss", "selb": "vdd"}


def _instance(words):
    """Nets and subcircuit name of an instance line (parameters dropped)."""
    plain = [w for w in words[1:] if "=" not in w]
    return [w.lower() for w in plain[:-1]], plain[-1].lower()


def _mos_model(words):
    return next((w for w in words[5:] if "=" not in w), "").lower()


def idle_row_devices(netlist, row_cell="decoder_row", kept_ports=("pulse", "wl")):
    """The devices of an unselected decoder row that touch PULSE or its WL, with their gates' idle levels.

    Returns (ports of the row, [(name, drain, gate, source, bulk, rest)]) with
    gate given as a port of the row ("vdd" or "vss"). A kept device whose gate
    is an inner net of unknown idle level is an error.
    """
    ports, body = subckt_lines(netlist, row_cell)
    devices = []
    for words in body:
        if words[0][0].lower() != "x" or len(words) < 6:
            continue
        model = _mos_model(words)
        if "nmos" not in model and "pmos" not in model:
            continue
        drain, gate, source, bulk = (w.lower() for w in words[1:5])
        if not {drain, source} & set(kept_ports):
            continue
        if gate in ports:
            level = gate
        elif gate in IDLE_ROW_LEVELS:
            level = IDLE_ROW_LEVELS[gate]
        else:
            raise ValueError(f"{words[0]} of {row_cell} has its gate on {gate}, whose idle level is not known")
        for net in (drain, source, bulk):
            if net not in ports:
                raise ValueError(f"{words[0]} of {row_cell} reaches the inner net {net}; it cannot stand idle")
        devices.append((words[0], drain, level, source, bulk, words[5:]))
    if not devices:
        raise ValueError(f"no device of {row_cell} touches {' or '.join(kept_ports)}")
    return ports, devices


def light_row_decoder(netlist, active_rows, name, decoder="row_decoder", row_cell="decoder_row"):
    """Subcircuit `name`, the row decoder with only `active_rows` able to select their WL.

    It has the decoder's own ports and predecode. Each other row keeps its
    devices on PULSE and on its WL (pass devices and hold device) with their
    gates at the unselected row's levels, so PULSE and the WL see what the
    idle rows put on them, and their select gates are left out.
    """
    ports, body = subckt_lines(netlist, decoder)
    row_ports, devices = idle_row_devices(netlist, row_cell)
    lines = [f".subckt {name} " + " ".join(ports)]
    rows_seen = set()
    for words in body:
        nets, cell = _instance(words) if words[0][0].lower() == "x" else ([], "")
        if cell != row_cell:
            lines.append(" ".join(words))
            continue
        number = int("".join(ch for ch in words[0] if ch.isdigit()))
        rows_seen.add(number)
        if number in active_rows:
            lines.append(" ".join(words))
            continue
        where = dict(zip(row_ports, nets))
        lines.append(f"* row {number} idle: its devices on PULSE and WL, gates as unselected")
        for device, drain, gate, source, bulk, rest in devices:
            lines.append(" ".join([f"{device}_{words[0]}", where[drain], where[gate], where[source], where[bulk]]
                                  + list(rest)))
    missing = set(active_rows) - rows_seen
    if missing:
        raise ValueError(f"{decoder} has no row {sorted(missing)}")
    lines.append(f".ends {name}")
    return lines


def register_output(netlist, register="ctl_dff", out_port="q"):
    """The instance of a register subcircuit that drives its output port, and that port's driving input."""
    ports, body = subckt_lines(netlist, register)
    for words in body:
        if words[0][0].lower() != "x":
            continue
        nets, cell = _instance(words)
        if len(nets) >= 2 and nets[1] == out_port and cell.endswith("inv"):
            return ports, words
    raise ValueError(f"no inverter drives {out_port} in {register}")


def light_control_timing(netlist, constant, name, control="control_timing", register="ctl_dff"):
    """Subcircuit `name`, control_timing with the registers in `constant` holding their level.

    `constant` maps a register instance (e.g. "xrc0") to the level 0 or 1 that
    its pin holds through the deck. Each keeps its output inverter, fed from
    the rail that gives that level, and loads CK and CKB with its clock gates.
    """
    ports, body = subckt_lines(netlist, control)
    register_ports, output = register_output(netlist, register)
    wanted = {key.lower(): level for key, level in constant.items()}
    lines = [f".subckt {name} " + " ".join(ports)]
    seen = set()
    for words in body:
        key = words[0].lower()
        if key not in wanted:
            lines.append(" ".join(words))
            continue
        nets, cell = _instance(words)
        if cell != register:
            raise ValueError(f"{words[0]} of {control} is a {cell}, not a {register}")
        seen.add(key)
        where = dict(zip(register_ports, nets))
        level = wanted[key]
        inv_nets, _ = _instance(output)
        # the output inverter's input is the slave latch: low for an output of 1
        rail = where["vss"] if level else where["vdd"]
        params = [w for w in output[1:] if "=" in w]
        cell_name = [w for w in output[1:] if "=" not in w][-1]
        lines.append(f"* {words[0]} holds {level}: its output inverter and its clock gates")
        lines.append(" ".join([f"{words[0]}_q", rail, where[inv_nets[1]]] + [where[n] for n in inv_nets[2:]]
                              + [cell_name] + params))
        lines.append(f"C{words[0]}_ck {where['ck']} {where['vss']} {CLOCK_LOAD_PER_REGISTER:.4g}")
        lines.append(f"C{words[0]}_ckb {where['ckb']} {where['vss']} {CLOCK_LOAD_PER_REGISTER:.4g}")
    missing = set(wanted) - seen
    if missing:
        raise ValueError(f"{control} has no register {sorted(missing)}")
    lines.append(f".ends {name}")
    return lines


# Instances of pulse_gen that a deck with BIAS_EN high and the code held leaves
# out: the start-up kick's timer and switch (KICK low once the bias has been on
# for about 10 ns) and the code decoder (each leg's select held at its level).
# The bias's NOR stays: ACT, which moves every access, couples into BOFF
# through it. The kick's mirror and its series device stay, off, for the gate
# capacitance they put on NBIAS.
PULSE_GEN_HELD = ("xbon", "xmkpre", "xmkdis", "xmkcap", "xkd1", "xkd2", "xkn", "xki", "xmksw",
                  "xrk1", "xrk2", "xrk3", "xrk4", "xc0", "xc1", "xc2") + tuple(f"xs{k}" for k in range(8))


def light_pulse_gen(netlist, code, name, cell="pulse_gen", held=PULSE_GEN_HELD, kept_driven=("nbias", "boff")):
    """Subcircuit `name`, pulse_gen with BIAS_EN high and the code `code` held through the deck.

    The instances in `held` are left out, KICK is tied low, and the select of
    leg k is tied low for the held code and high for every other.
    A net that a left-out instance shares with a kept one must be a port, a
    tied net or one of `kept_driven` (NBIAS, which the reference holds, and
    BOFF, which the bias NOR drives), else
    it is an error, as is a left-out instance that is not there.
    """
    if code not in range(8):
        raise ValueError(f"code {code} is not 0 to 7")
    ports, body = subckt_lines(netlist, cell)
    vss = ports[-1]
    vdd = ports[-2]
    ties = {"kick": vss}
    ties.update({f"selb{k}": vss if k == code else vdd for k in range(8)})
    kept, dropped = [], set()
    for words in body:
        key = words[0].lower()
        if key in held:
            dropped.add(key)
            continue
        kept.append([words[0]] + [ties.get(w.lower(), w) if "=" not in w else w for w in words[1:]])
    missing = set(held) - dropped
    if missing:
        raise ValueError(f"{cell} has no instance {sorted(missing)}")
    # a net that a left-out instance shares with a kept one must be a port, a tied net or kept-driven
    kept_nets = {w.lower() for words in kept for w in words[1:] if "=" not in w}
    for words in body:
        if words[0].lower() not in held:
            continue
        nets, _ = _instance(words)
        for net in nets:
            if net in kept_nets and net not in ports and net not in ties and net not in kept_driven:
                raise ValueError(f"{words[0]} of {cell} drives {net}, which a kept device uses and which is not held")
    lines = [f".subckt {name} " + " ".join(ports),
             f"* {cell} with BIAS_EN high and code {code} held: kick timer and code decoder left out"]
    lines += [" ".join(words) for words in kept]
    lines.append(f".ends {name}")
    return lines
