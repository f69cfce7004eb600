import re

from javrin import netlist
from javrin.cells.opamp import Device
from javrin.devices.mos import MosParams

FINGER = re.compile(r"^X(M\w*?)_(\d+)$", re.IGNORECASE)


def join(name: str, instances: list[netlist.Instance], topology: dict) -> dict[str, Device]:
    """Each device of topology joined from its one-finger instances X<DEVICE>_<index>.

    topology gives each device's model and its drain, gate, source and body nets;
    every finger must carry exactly those.
    """
    groups = {}
    for instance in instances:
        match = FINGER.match(instance.name)
        if not match:
            raise netlist.NetlistError(f"{instance.name}: not a finger of a named device")
        groups.setdefault(match.group(1).upper(), []).append((int(match.group(2)), instance))
    if sorted(groups) != sorted(topology):
        raise netlist.NetlistError(f"{name}: devices {sorted(groups)}, "
                                   f"expected {sorted(topology)}")
    found = {}
    for device, numbered in groups.items():
        model, *terminals = topology[device]
        if sorted(index for index, _ in numbered) != list(range(len(numbered))):
            raise netlist.NetlistError(f"{name}: fingers of {device} are not numbered "
                                       f"0 to {len(numbered) - 1}")
        fingers = [instance for _, instance in numbered]
        first = fingers[0]
        for finger in fingers:
            netlist.check_finger(finger, model)
            if finger.model != netlist.KIT_PREFIX + model:
                raise netlist.NetlistError(f"{finger.name}: {finger.model}, not {model}")
            if finger.nets != terminals:
                raise netlist.NetlistError(f"{finger.name}: nets {' '.join(finger.nets)}, "
                                           f"expected {' '.join(terminals)}")
            if (finger.number("w"), finger.number("l")) != (first.number("w"), first.number("l")):
                raise netlist.NetlistError(f"{finger.name}: fingers of {device} differ in W or L")
        params = MosParams(model, first.number("w"), first.number("l"), len(fingers), 1)
        found[device] = Device(device, params, dict(zip("DGSB", terminals)))
    return found
