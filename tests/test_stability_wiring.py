"""The stability bench must wire the open leaves exactly as the channel wires its blocks."""

import os

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BLOCKS = ("colpim_bias", "colpim_att_v", "colpim_att_i", "colpim_fdcc", "colpim_triode", "colpim_tia",
          "colpim_core", "colpim_channel")


def logical_lines(path):
    lines = []
    for raw_line in open(path):
        line = raw_line.split("$")[0].rstrip()
        if not line or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def parse(paths):
    subckts, top = {}, []
    current = None
    for path in paths:
        for line in logical_lines(path):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = subckts[words[1]] = {"ports": words[2:], "instances": []}
            elif keyword == ".ends":
                current = None
            elif not keyword.startswith("."):
                (current["instances"] if current else top).append(words)
    return subckts, top


def calls(instances):
    """Subcircuit calls only: name, nets, subcircuit (kit devices and parameters dropped)."""
    found = []
    for words in instances:
        if words[0].lower().startswith("x"):
            plain = [word for word in words[1:] if "=" not in word]
            found.append((words[0], plain[:-1], plain[-1]))
    return found


class Nets:
    def __init__(self):
        self.parent = {}

    def find(self, net):
        self.parent.setdefault(net, net)
        while self.parent[net] != net:
            net = self.parent[net]
        return net

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def partition(slots, nets):
    groups = {}
    for slot, net in slots:
        groups.setdefault(nets.find(net), set()).add(slot)
    return {frozenset(group) for group in groups.values()}


def channel_slots(subckts):
    slots = []
    for name, nets, cell in calls(subckts["colpim_channel"]["instances"]):
        slots += [((name, index), net) for index, net in enumerate(nets)]
    return slots, Nets()


def bench_slots(subckts, bench):
    nets = Nets()
    for words in bench:
        if words[0].lower().startswith(("vt_", "vm_")):
            nets.join(words[1], words[2])
    slots = []
    for name, bench_nets, cell in calls(bench):
        if not cell.endswith("_open"):
            slots += [((name, index), net) for index, net in enumerate(bench_nets)]
            continue
        top = cell[:-len("_open")]
        (_, join_nets, _), = calls(subckts[top]["instances"])
        for open_index, top_net in enumerate(join_nets):
            partners = [i for i, net in enumerate(join_nets) if net == top_net]
            for partner in partners:
                assert nets.find(bench_nets[partner]) == nets.find(bench_nets[open_index]), (
                    "%s: open ports %d and %d must meet through a probe" % (name, open_index, partner))
        for index, port in enumerate(subckts[top]["ports"]):
            slots.append(((name, index), bench_nets[join_nets.index(port)]))
    return slots, nets


def test_stability_bench_matches_the_channel():
    subckts, _ = parse([os.path.join(ROOT, "spice", name + ".spice") for name in BLOCKS])
    _, bench = parse([os.path.join(ROOT, "benches", "stability.sp")])
    channel, channel_nets = channel_slots(subckts)
    probed, bench_nets = bench_slots(subckts, bench)
    assert sorted(slot for slot, _ in channel) == sorted(slot for slot, _ in probed)
    assert partition(channel, channel_nets) == partition(probed, bench_nets)


def test_a_miswired_bench_is_caught():
    subckts, _ = parse([os.path.join(ROOT, "spice", name + ".spice") for name in BLOCKS])
    _, bench = parse([os.path.join(ROOT, "benches", "stability.sp")])
    channel, channel_nets = channel_slots(subckts)
    for words in bench:
        if words[0] == "xcore":
            # the core's Z outputs crossed onto the wrong TIA inputs
            words[7:9] = words[8], words[7]
    probed, bench_nets = bench_slots(subckts, bench)
    assert partition(channel, channel_nets) != partition(probed, bench_nets)
