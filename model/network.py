"""Small nodal networks at one frequency."""

import numpy as np

from .errors import ModelError

GROUND = "0"


class Network:
    """Node admittance matrix with injected currents.

    A node given a voltage with fix() is solved around, and current_out()
    gives the current that it drives into the rest of the network.
    """

    def __init__(self, nodes):
        self.nodes = list(nodes)
        if GROUND in self.nodes or len(set(self.nodes)) != len(self.nodes):
            raise ModelError(f"bad node list {self.nodes}")
        self.index = {node: number for number, node in enumerate(self.nodes)}
        size = len(self.nodes)
        self.Y = np.zeros((size, size), dtype=complex)
        self.I = np.zeros(size, dtype=complex)
        self.fixed = {}

    def add_node(self, node):
        if node == GROUND or node in self.index:
            raise ModelError(f"node {node} already exists")
        self.index[node] = len(self.nodes)
        self.nodes.append(node)
        self.Y = np.pad(self.Y, ((0, 1), (0, 1)))
        self.I = np.pad(self.I, (0, 1))

    def _position(self, node):
        if node == GROUND:
            return None
        if node not in self.index:
            raise ModelError(f"node {node} is not in the network")
        return self.index[node]

    def admittance(self, a, b, y):
        """Admittance y between nodes a and b."""
        first, second = self._position(a), self._position(b)
        if first is not None:
            self.Y[first, first] += y
        if second is not None:
            self.Y[second, second] += y
        if first is not None and second is not None:
            self.Y[first, second] -= y
            self.Y[second, first] -= y

    def capacitor(self, a, b, C, w):
        self.admittance(a, b, 1j * w * C)

    def vccs(self, source, sink, plus, minus, g):
        """Current g*(v(plus) - v(minus)) from node source through the device into node sink."""
        for node, sign in ((source, 1), (sink, -1)):
            row = self._position(node)
            if row is None:
                continue
            for control, weight in ((plus, 1), (minus, -1)):
                column = self._position(control)
                if column is not None:
                    self.Y[row, column] += sign * weight * g

    def transadmittance(self, into, control, y):
        """Current y*v(control) flowing from node into into the element."""
        row, column = self._position(into), self._position(control)
        if row is not None and column is not None:
            self.Y[row, column] += y

    def inject(self, node, current):
        """Current into node from outside."""
        row = self._position(node)
        if row is not None:
            self.I[row] += current

    def fix(self, node, voltage):
        self._position(node)
        self.fixed[node] = voltage

    def solve(self):
        """Node voltages, ground included."""
        free = [node for node in self.nodes if node not in self.fixed]
        rows = [self.index[node] for node in free]
        held = [self.index[node] for node in self.fixed]
        voltage = np.zeros(len(self.nodes), dtype=complex)
        for node, value in self.fixed.items():
            voltage[self.index[node]] = value

        matrix = self.Y[np.ix_(rows, rows)]
        right = self.I[rows] - self.Y[np.ix_(rows, held)] @ voltage[held]
        try:
            solution = np.linalg.solve(matrix, right)
        except np.linalg.LinAlgError as error:
            raise ModelError(f"the network of nodes {free} is singular") from error
        if not np.all(np.isfinite(solution)):
            raise ModelError(f"the network of nodes {free} gives non-finite voltages")
        voltage[rows] = solution
        self.voltage = voltage
        result = {node: voltage[self.index[node]] for node in self.nodes}
        result[GROUND] = 0j
        return result

    def current_out(self, node):
        """Current that a fixed node drives into the network, after solve()."""
        row = self.index[node]
        return complex(self.Y[row] @ self.voltage - self.I[row])
