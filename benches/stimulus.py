"""Macro stimulus

Turns a list of macro operations into PWL sources behind driver inverters,
and describes the read cycles that a readout script checks.
"""
from dataclasses import dataclass, field

CYCLE_NS = 20.0
EDGE_NS = 0.2
BITS = 16
WORDS = 16
ADDRESS_BITS = 4


@dataclass
class Operation:
    kind: str               # write, read or idle
    address: int = 0
    word: int = 0


@dataclass
class Program:
    operations: list = field(default_factory=list)
    first_edge_ns: float = 40.0

    def edge_ns(self, cycle):
        return self.first_edge_ns + cycle * CYCLE_NS

    def end_ns(self):
        return self.edge_ns(len(self.operations)) + CYCLE_NS / 2


def checkerboard_word(address, inverse=False):
    word = 0x5555 if address % 2 == 0 else 0xAAAA
    return word ^ 0xFFFF if inverse else word


def pattern_program(inverse=False, first_edge_ns=40.0, preload=False):
    """Complement, then the pattern, written to every word, then every word read.

    With preload the complement is left to the bench's initial conditions (preload_words).
    """
    operations = []
    if not preload:
        for address in range(WORDS):
            operations.append(Operation("write", address, checkerboard_word(address, not inverse)))
    for address in range(WORDS):
        operations.append(Operation("write", address, checkerboard_word(address, inverse)))
    for address in range(WORDS):
        operations.append(Operation("read", address))
    return Program(operations, first_edge_ns)


def preload_words(inverse=False):
    """Word held by every address before the pattern is written: its complement."""
    return {address: checkerboard_word(address, not inverse) for address in range(WORDS)}


def pin_levels(operation):
    """Logic level of every input pin for one operation."""
    levels = {"EN": int(operation.kind != "idle"), "WE": int(operation.kind == "write")}
    for bit in range(ADDRESS_BITS):
        levels[f"A{bit}"] = (operation.address >> bit) & 1
    for bit in range(BITS):
        levels[f"D{bit}"] = (operation.word >> bit) & 1 if operation.kind == "write" else 0
    return levels


def pwl(points, vdd_expr="{vdd}"):
    """PWL text from (time_ns, level) steps with 200 ps edges; level 1 is vdd."""
    parts = ["0 0"] if points[0][1] == 0 else [f"0 {vdd_expr}"]
    previous = points[0][1]
    for time_ns, level in points[1:]:
        if level == previous:
            continue
        start = "0" if previous == 0 else vdd_expr
        stop = "0" if level == 0 else vdd_expr
        parts.append(f"{time_ns:.3f}n {start}")
        parts.append(f"{time_ns + EDGE_NS:.3f}n {stop}")
        previous = level
    return "pwl(" + " ".join(parts) + ")"


def driven_input(name, node, points):
    """A source and the bench driver inverter that feeds one macro input.

    The driver inverts, so the source carries the complement of the wanted level.
    Drivers sit on their own supply vdd_tb so that the macro's current is measured alone.
    """
    inverted = [(time_ns, 1 - level) for time_ns, level in points]
    return [f"v{name} {node}_src 0 {pwl(inverted)}",
            f"xdrv_{name} {node}_src {node} vdd_tb 0 bearf_tb_driver"]


def clock_points(program):
    points = [(0.0, 0)]
    for cycle in range(len(program.operations) + 1):
        edge = program.edge_ns(cycle)
        points.append((edge - EDGE_NS / 2, 1))
        points.append((edge + CYCLE_NS / 2 - EDGE_NS / 2, 0))
    return points


def input_points(program):
    """Every input pin's steps; each operation is launched at the falling edge before its cycle."""
    idle = pin_levels(Operation("idle"))
    points = {pin: [(0.0, level)] for pin, level in idle.items()}
    for cycle, operation in enumerate(program.operations):
        launch = program.edge_ns(cycle) - CYCLE_NS / 2
        for pin, level in pin_levels(operation).items():
            points[pin].append((launch, level))
    finish = program.edge_ns(len(program.operations)) - CYCLE_NS / 2
    for pin, level in idle.items():
        points[pin].append((finish, level))
    return points


def alternating_program(pairs, first_edge_ns=40.0):
    """Write then read one word, for pairs of cycles, walking the words with alternating data."""
    operations = []
    for index in range(pairs):
        address = index % WORDS
        operations.append(Operation("write", address, checkerboard_word(index)))
        operations.append(Operation("read", address))
    return Program(operations, first_edge_ns)


def march_c_minus_program(first_edge_ns=40.0):
    """March C- with solid data backgrounds: up(w0) up(r0,w1) up(r1,w0) down(r0,w1) down(r1,w0) up(r0)."""
    zero, one = 0x0000, 0xFFFF
    up = list(range(WORDS))
    down = up[::-1]
    elements = [
        (up, [("write", zero)]),
        (up, [("read", None), ("write", one)]),
        (up, [("read", None), ("write", zero)]),
        (down, [("read", None), ("write", one)]),
        (down, [("read", None), ("write", zero)]),
        (up, [("read", None)]),
    ]
    operations = []
    for addresses, steps in elements:
        for address in addresses:
            for kind, word in steps:
                operations.append(Operation(kind, address, word or 0))
    return Program(operations, first_edge_ns)


def read_checks(program):
    """Expected Q after each read, from the words the program wrote."""
    memory = {}
    checks = []
    for cycle, operation in enumerate(program.operations):
        if operation.kind == "write":
            memory[operation.address] = operation.word
        elif operation.kind == "read":
            if operation.address not in memory:
                raise ValueError(f"read of word {operation.address} before it was written")
            checks.append({"edge_ns": program.edge_ns(cycle),
                           "sample_ns": program.edge_ns(cycle) + CYCLE_NS - 0.1,
                           "address": operation.address,
                           "word": memory[operation.address]})
    return checks


def access_cycles(program):
    """Clock edge and kind of every write and read."""
    return [{"edge_ns": program.edge_ns(cycle), "kind": operation.kind}
            for cycle, operation in enumerate(program.operations) if operation.kind != "idle"]
