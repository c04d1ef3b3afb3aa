#!/usr/bin/env python3
import math
import sys

import numpy as np

DRIVE = 1e3
NODE_CAP = 20e-15
SEGMENT = 500.0
TAU = DRIVE * NODE_CAP
SINK = 1


def fail(message):
    print(f"sink_model: {message}", file=sys.stderr)
    sys.exit(1)


def chain(drive, segments, caps):
    n = len(caps)
    g = np.zeros((n, n))
    g[0, 0] = 1 / drive
    for i, r in enumerate(segments):
        g[i:i + 2, i:i + 2] += np.array([[1, -1], [-1, 1]]) / r
    b = np.zeros(n)
    b[0] = 1 / drive
    return g, np.diag(caps), b


def tree(ratio):
    return chain(DRIVE, [ratio * DRIVE] * 2, [NODE_CAP] * 3)


# moments in units of TAU
def moments(g, c, b, node, count=4):
    x = np.linalg.solve(g, b)
    out = [x[node]]
    for k in range(1, count):
        x = -np.linalg.solve(g, c @ x)
        out.append(x[node] / TAU**k)
    return np.array(out)


# one zero, two poles
# Denominator kept unnormalised as d0 + d1 s + d2 s^2, because d0 passes
# through zero at the top of the unstable range and the usual 1 + b1 s + b2 s^2
# form blows up there.
def matched(m):
    d = np.array([m[1]**2 - m[0] * m[2], m[0] * m[3] - m[1] * m[2], m[2]**2 - m[1] * m[3]])
    n = np.array([m[0] * d[0], m[1] * d[0] + m[0] * d[1]])
    return n, d


def poles(d):
    return np.roots(d[::-1])


def unstable(d):
    return not (np.all(d > 0) or np.all(d < 0))


def model_step(n, d, t):
    total = n[0] / d[0]
    for p in poles(d):
        total = total + (n[0] + n[1] * p) / (p * (d[1] + 2 * d[2] * p)) * np.exp(p * t)
    return np.real(total)


def eigen_step(g, c, b, node, t):
    scale = 1 / np.sqrt(np.diag(c))
    a = scale[:, None] * g * scale[None, :]
    rates, vectors = np.linalg.eigh(a)
    final = np.linalg.solve(a, scale * b)
    weights = vectors.T @ final
    return scale[node] * (final[node] - (vectors[node] * weights) @ np.exp(-np.outer(rates, np.atleast_1d(t))))


# first 50 % crossing
# Scan forward to bracket the first crossing, then bisect, so a response that
# turns back later does not confuse the search.
def crossing(response, stop, points=20001):
    times = np.linspace(0, stop, points)
    values = response(times)
    above = np.nonzero(values >= 0.5)[0]
    if len(above) == 0 or above[0] == 0:
        fail("no 50 % crossing inside the window")
    low, high = times[above[0] - 1], times[above[0]]
    for _ in range(100):
        middle = (low + high) / 2
        if response(np.array([middle]))[0] < 0.5:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def edge(low, high):
    low_state = unstable(matched(moments(*tree(low), SINK))[1])
    for _ in range(60):
        middle = (low + high) / 2
        if unstable(matched(moments(*tree(middle), SINK))[1]) == low_state:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def figure(name, value, form):
    values = np.atleast_1d(value)
    if not np.all(np.isfinite(values)):
        fail(f"{name} is not finite")
    print(f"{name} {' '.join(format(x, form) for x in values)}")


# closed-form check
rc = chain(DRIVE, [], [NODE_CAP])
check_moments = moments(*rc, 0)
check_delay = crossing(lambda t: eigen_step(*rc, 0, t), 10 * TAU)
exact_delay = TAU * math.log(2)
print("check single RC 1 kOhm 20 fF")
print(f"  moments (20 ps) {' '.join(f'{x:.6g}' for x in check_moments)}  closed form 1 -1 1 -1")
print(f"  eigen 50 % crossing {check_delay * 1e12:.6f} ps  closed form RC ln 2 {exact_delay * 1e12:.6f} ps")
if np.max(np.abs(check_moments - [1, -1, 1, -1])) > 1e-9 or abs(check_delay - exact_delay) > 1e-6 * exact_delay:
    fail("single RC check is off")
print("check single RC: pass")

# moments of the middle sink
g, c, b = tree(SEGMENT / DRIVE)
m = moments(g, c, b, SINK)
figure("moments to n2 m0 m1 m2 m3 (units of 20 ps):", m, ".6g")

# matched model
n, d = matched(m)
b1, b2 = d[1] / d[0], d[2] / d[0]
a0, a1 = n[0] / d[0], n[1] / d[0]
model_poles = poles(d)
print(f"matched model ({a0:.6g} {a1:+.6g} s) / (1 {b1:+.6g} s {b2:+.6g} s^2), s per 20 ps")
figure("  zero (per 20 ps):", -a0 / a1, ".6g")
figure("  poles (per 20 ps):", np.sort(model_poles.real), ".6g")
print(f"  right-half-plane pole: {'yes' if unstable(d) else 'no'}")

# model step response
model_delay = crossing(lambda t: model_step(n, d, t), 10)
figure("  model step response 50 % crossing (ps):", model_delay * 20, ".4f")
for t in (100, 200, 400):
    figure(f"  model step response at {t} ps (final value 1):", model_step(n, d, t / 20), ".6g")

# eigen step response of the tree
tree_delay = crossing(lambda t: eigen_step(g, c, b, SINK, t), 20 * TAU)
figure("tree eigen step response 50 % crossing at n2 (ps):", tree_delay * 1e12, ".4f")

# sweep of segment to drive ratio
print("sweep: ratio of segment to R_d, poles of the matched model at n2 (per 20 ps)")
grid = [round(0.05 + 0.1 * k, 2) for k in range(30)]
states = []
for ratio in grid:
    d = matched(moments(*tree(ratio), SINK))[1]
    states.append(unstable(d))
    roots = " ".join(f"{p.real:+.5g}{p.imag:+.3g}j" if abs(p.imag) > 0 else f"{p.real:+.5g}" for p in poles(d))
    print(f"  {ratio:4.2f}  {'unstable' if states[-1] else 'stable  '}  {roots}")
ends = [edge(grid[i], grid[i + 1]) for i in range(len(grid) - 1) if states[i] != states[i + 1]]
if len(ends) != 2:
    fail(f"expected one unstable range on the grid, found {len(ends)} state changes")
print(f"unstable range (right-half-plane pole) for ratio {ends[0]:.4f} to {ends[1]:.4f}")
