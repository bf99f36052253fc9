"""Linear network of the oscillator seen by the motional arm.

An S-parameter run at 24 MHz with ports at XIN and XOUT gives the impedance
matrix. Its inverse is the pi network of the course chapter's Pierce
analysis: C1 and C2 to ground, C3 across, and the transconductance gm.
"""

import sys

import numpy as np

from . import circuit, spice


def deck(points):
    """Deck body that prints Z11, Z21, Z12 and Z22 for each (code, trim) point."""
    vddd = spice.corner_param("vddd")
    control = [".control"]
    for index, (code, trim) in enumerate(points):
        control += [circuit.alter(code, trim, vddd),
                    "sp lin 1 %g %g" % (circuit.FREQUENCY, circuit.FREQUENCY)]
        for row in (1, 2):
            for column in (1, 2):
                name = "z_%d_%d" % (row, column)
                control += [
                    "let zre = real(%s)" % name,
                    "let zim = imag(%s)" % name,
                    "echo \"z%d%d_re_%d = $&zre\"" % (row, column, index),
                    "echo \"z%d%d_im_%d = $&zim\"" % (row, column, index),
                ]
    control.append(".endc")
    return circuit.oscillator(*points[0]) + PORTS + "\n".join(control)


# One S-parameter run gives both columns of the matrix from one operating point,
# where two .ac injections needed two. The 1 mF couplings keep the ports off the
# bias; with 1 F the matrix's conditioning moved Z by 3e-5.
PORTS = """
Vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
Cport1 port1 xin 1m
Vport2 port2 0 dc 0 ac 0 portnum 2 z0 50
Cport2 port2 xout 1m
"""


def impedance_matrices(values, count):
    """The 2x2 impedance matrix of each point from the printed measures."""
    matrices = []
    for index in range(count):
        matrix = np.zeros((2, 2), dtype=complex)
        for row in (1, 2):
            for column in (1, 2):
                key = "z%d%d_%%s_%d" % (row, column, index)
                try:
                    matrix[row - 1, column - 1] = values[key % "re"] + 1j * values[key % "im"]
                except KeyError as missing:
                    raise spice.SimulationError("measure %s missing" % missing) from None
        matrices.append(matrix)
    return matrices


def pi_network(matrix, omega):
    """C1, C2, C3, gm and the arm's impedance Zc from one impedance matrix."""
    admittance = np.linalg.inv(matrix)
    y1 = admittance[0, 0] + admittance[0, 1]
    y2 = admittance[1, 1] + admittance[0, 1]
    y3 = -admittance[0, 1]
    gm = admittance[1, 0] - admittance[0, 1]
    zc = matrix[0, 0] - matrix[0, 1] - matrix[1, 0] + matrix[1, 1]
    return {"c1": y1.imag / omega, "c2": y2.imag / omega, "c3": y3.imag / omega,
            "g1": y1.real, "g2": y2.real, "g3": y3.real, "gm": gm.real, "zc": zc}


# In the tenth mismatch sample at tt, Newton from the solver's own guess left the gain
# npn's thermal node at NaN and gmin and source stepping then failed, while going to
# gmin stepping at once, or a larger gmin, solved the same point.
RETRIES = ("", ".options noopiter", ".options gmin=1e-10")


def matrices(points, name="network", run=None):
    """Impedance matrix of each (code, trim) point.

    The points share one deck. A deck that fails is run again one point a deck, each
    point with the options of RETRIES in turn. A point that fails with all of them
    fails.
    """
    run = run or spice.run
    try:
        text = run(name, deck(points))
        return impedance_matrices(spice.measures(text), len(points))
    except spice.SimulationError as error:
        print("%s failed (%s), repeating one point a deck" % (name, error),
              file=sys.stderr, flush=True)
    found = []
    for index, point in enumerate(points):
        for attempt, options in enumerate(RETRIES):
            label = "%s_%d_%d" % (name, index, attempt)
            try:
                text = run(label, options + "\n" + deck([point]))
                break
            except spice.SimulationError as error:
                print("%s failed (%s)" % (label, error), file=sys.stderr, flush=True)
                if attempt == len(RETRIES) - 1:
                    raise
        found += impedance_matrices(spice.measures(text), 1)
    return found


def measure(points, name="network"):
    """Pi network of each (code, trim) point."""
    omega = 2 * np.pi * circuit.FREQUENCY
    return [pi_network(matrix, omega) for matrix in matrices(points, name)]


def superpose(zero, bits, code):
    """Impedance matrix of a trim code from code 0 and the single-bit codes.

    Each bank is a one-port at its node whose bits are parallel branches, each set
    by its own switch, so the network's admittance is that of code 0 plus the change
    of every bit that is on.
    """
    base = np.linalg.inv(zero)
    admittance = base.copy()
    for index, matrix in enumerate(bits):
        if (code >> index) & 1:
            admittance += np.linalg.inv(matrix) - base
    return np.linalg.inv(admittance)
