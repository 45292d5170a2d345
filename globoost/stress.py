"""Terminal stress and well bias of the pump devices."""
import itertools

import numpy as np

from .figures import sustained_peak

# Terminal pairs judged on each device. Gate to bulk is left out, because a
# gate far from its well is only reached with the channel inverted, and the
# oxide then sees the source or drain potential.
PAIRS = (("gate", "source"), ("gate", "drain"), ("drain", "source"),
         ("bulk", "source"), ("bulk", "drain"))
OXIDE_PAIRS = PAIRS[:3]

def stage_devices(stage):
    """Terminals of the switches and restore devices of one pump stage, by net name."""
    def net(name):
        return f"{name}{stage}"
    return {
        f"mia{stage}": {"drain": net("pa"), "gate": net("ga"), "source": net("in"), "bulk": net("out")},
        f"mib{stage}": {"drain": net("pb"), "gate": net("gb"), "source": net("in"), "bulk": net("out")},
        f"moa{stage}": {"drain": net("out"), "gate": net("pb"), "source": net("pa"), "bulk": net("out")},
        f"mob{stage}": {"drain": net("out"), "gate": net("pa"), "source": net("pb"), "bulk": net("out")},
        f"mra{stage}": {"drain": net("ga"), "gate": net("in"), "source": net("pa"), "bulk": net("pa")},
        f"mrb{stage}": {"drain": net("gb"), "gate": net("in"), "source": net("pb"), "bulk": net("pb")},
    }


def well_junctions(stage):
    """p+ nets of one stage and the well that they sit in.

    The switches sit in the stage well on OUT. The restore device of each
    branch sits in a well on that branch's pump node. The gate clamps are
    5 V NMOS devices in the substrate and have no p+ junction.
    """
    junctions = [(f"{name}{stage}", f"out{stage}") for name in ("in", "pa", "pb")]
    junctions += [(f"g{branch}{stage}", f"p{branch}{stage}") for branch in "ab"]
    return junctions


def peak_stress(time, nets, devices, vdd, duration=1e-9, pairs=PAIRS):
    """Largest excess over vdd of any judged terminal pair, with its name."""
    worst = (-np.inf, None)
    for device, terminals in devices.items():
        for first, second in pairs:
            difference = np.abs(nets[terminals[first]] - nets[terminals[second]])
            excess = sustained_peak(time, difference, duration) - vdd
            if excess > worst[0]:
                worst = (excess, f"{device} {first}-{second}")
    return worst


def peak_forward_bias(time, nets, junctions, duration=1e-9):
    """Largest forward bias of any p+ to n-well junction, with its name."""
    worst = (-np.inf, None)
    for anode, well in junctions:
        bias = sustained_peak(time, nets[anode] - nets[well], duration)
        if bias > worst[0]:
            worst = (bias, f"{anode} over {well}")
    return worst


def all_devices(stages=(1, 2)):
    return dict(itertools.chain.from_iterable(stage_devices(k).items() for k in stages))


def all_junctions(stages=(1, 2)):
    return list(itertools.chain.from_iterable(well_junctions(k) for k in stages))
