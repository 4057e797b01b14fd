"""The pulse generator with its end detector fed from a port, for benches that bisect the pulse's end.

Everything else of pulse_gen stays: the bias, the replica start, the maximum
width, the pulse former with its PULSE driver and the end flag PEND. Only the
timing node's input to the end detector is taken from the new port XEND, so a
bench can place the pulse's end with a source edge while the WL still comes
through the macro's own former and decoder. The form is written from the
cells' own netlist, so its devices carry their drawn sizes.
"""

from .deck import subckt_lines

END_PORT = "xend"


def _nets(words):
    return [w.lower() for w in words[1:] if "=" not in w][:-1]


def pulse_gen_timed_end(netlist, name, cell="pulse_gen", node="x", detector_out="xb", max_width=True,
                        supply="vdd"):
    """Subcircuit `name`: `cell` with the detector that turns `node` into `detector_out` fed from XEND.

    The new port XEND comes just before PULSE, so an instance reads
    START ACT BIAS_EN C0 C1 C2 XEND PULSE PEND VDD VSS. With max_width
    False the detector's other inputs (the maximum width) are tied to
    `supply`, so that only XEND ends the pulse, for a bench that holds the
    WL longer than the maximum width.
    """
    ports, body = subckt_lines(netlist, cell)
    if "pulse" not in ports:
        raise ValueError(f"{cell} has no PULSE port")
    if END_PORT in ports:
        raise ValueError(f"{cell} already has a port {END_PORT}")
    if supply not in ports:
        raise ValueError(f"{cell} has no supply port {supply}")
    found = []
    lines = []
    for words in body:
        nets = _nets(words)
        if words[0][0].lower() == "x" and node in nets[:-3] and detector_out in nets:
            if nets.index(detector_out) != len(nets) - 3:
                raise ValueError(f"{words[0]} of {cell} does not drive {detector_out} as its output")
            found.append(words[0])
            inputs = len(nets) - 3
            held = [] if max_width else [k + 1 for k in range(inputs) if nets[k] != node]
            words = [words[0]] + [END_PORT if k <= inputs and w.lower() == node else supply if k in held else w
                                  for k, w in enumerate(words[1:], 1)]
        lines.append(" ".join(words))
    if len(found) != 1:
        raise ValueError(f"{cell} has {len(found)} detectors from {node} to {detector_out}, not one")
    at = ports.index("pulse")
    header = ports[:at] + [END_PORT] + ports[at:]
    return [f".subckt {name} " + " ".join(header)] + lines + [f".ends {name}"]
