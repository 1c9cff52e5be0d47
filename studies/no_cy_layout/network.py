# Cross-check of the short.tcl runs: resistance of one net's extracted
# wiring between the drain or source pins of the devices with one gate net
# and the port node, or those of a second gate net, and its split over the
# resistors that touch a drain or source pin, a body pin or neither.
# Usage: python3 studies/no_cy_layout/network.py NETLIST NET GATE [GATE]
import sys
import numpy as np

if len(sys.argv) not in (4, 5):
    sys.exit("usage: python3 studies/no_cy_layout/network.py NETLIST NET GATE [GATE]")
path, net, gate = sys.argv[1:4]
other = sys.argv[4] if len(sys.argv) == 5 else None


def base(node):
    return node.split("__")[0]


resistors = []
devices = []
for line in open(path):
    fields = line.split()
    if not fields:
        continue
    if fields[0].startswith("Rw"):
        if base(fields[1]) == net and base(fields[2]) == net:
            resistors.append((fields[1], fields[2], float(fields[3])))
    elif fields[0].startswith("X") and len(fields) > 5:
        devices.append(fields[1:5])
if not resistors or not devices:
    sys.exit(f"no wiring of {net} or no devices in {path}")

pins = {node for drain, _, source, _ in devices for node in (drain, source)}
bodies = {body for *_, body in devices}
index = {}
for a, b, _ in resistors:
    index.setdefault(a, len(index))
    index.setdefault(b, len(index))


def terminals(name):
    found = [node for drain, g, source, _ in devices if base(g) == name
             for node in (drain, source) if base(node) == net]
    if not found or any(node not in index for node in found):
        sys.exit(f"no {net} pins of devices with gate {name} in the wiring")
    return found


first = terminals(gate)
second = terminals(other) if other else []
if not other and net not in index:
    sys.exit(f"no port node {net}")

# Conjugate gradients on the conductance matrix, one node held at 0 V.
count = len(index)
ends_a = np.array([index[a] for a, _, _ in resistors])
ends_b = np.array([index[b] for _, b, _ in resistors])
conductance = np.array([1.0 / max(r, 1e-6) for *_, r in resistors])
ground = index[second[0]] if second else index[net]
current = np.zeros(count)
for node in first:
    current[index[node]] += 1.0 / len(first)
for node in second:
    current[index[node]] -= 1.0 / len(second)
current[ground] = 0.0


def apply(v):
    flow = conductance * (v[ends_a] - v[ends_b])
    out = np.zeros(count)
    np.add.at(out, ends_a, flow)
    np.add.at(out, ends_b, -flow)
    out[ground] = v[ground]
    return out


diagonal = np.zeros(count)
np.add.at(diagonal, ends_a, conductance)
np.add.at(diagonal, ends_b, conductance)
diagonal[ground] = 1.0
v = np.zeros(count)
residual = current - apply(v)
step = residual / diagonal
product = residual @ step
for _ in range(50000):
    image = apply(step)
    alpha = product / (step @ image)
    v += alpha * step
    residual -= alpha * image
    if np.linalg.norm(residual) < 1e-10:
        break
    scaled = residual / diagonal
    next_product = residual @ scaled
    step = scaled + (next_product / product) * step
    product = next_product
else:
    sys.exit("no convergence")

mean_first = np.mean([v[index[node]] for node in first])
mean_second = np.mean([v[index[node]] for node in second]) if second else 0.0
split = {"pins": 0.0, "body": 0.0, "wiring": 0.0}
for a, b, r in resistors:
    power = (v[index[a]] - v[index[b]]) ** 2 / max(r, 1e-6)
    part = "pins" if a in pins or b in pins else "body" if a in bodies or b in bodies else "wiring"
    split[part] += power
target = other if other else "port"
print(f"{net} from {gate} ({len(first)} pins) to {target}: {mean_first - mean_second:.3f} ohm, "
      + ", ".join(f"{part} {value:.3f}" for part, value in split.items()))
