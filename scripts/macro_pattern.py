import dataclasses

PERIOD = 10e-9
FIRST_EDGE = 10e-9
WORDS = 16
BITS = 16
CHECKERBOARD = 0x5555
ALL_ONES = (1 << BITS) - 1


@dataclasses.dataclass(frozen=True)
class Cycle:
    index: int
    write_row: int = None
    write_data: int = 0
    read_row: int = None
    expected: int = None  # rdata at the end of the cycle, None before the first read

    @property
    def edge(self):
        return FIRST_EDGE + self.index * PERIOD


def checkerboard(row, inverse=False):
    word = CHECKERBOARD if row % 2 == 0 else CHECKERBOARD ^ ALL_ONES
    return word ^ ALL_ONES if inverse else word


def outside_in():
    """Rows 0, 15, 1, 14, ... so that every address bit flips between neighbouring steps."""
    order = []
    for low in range(WORDS // 2):
        order += [low, WORDS - 1 - low]
    return order


def cycles():
    """Checkerboard written, inverse written while the next row is read, an idle cycle, then a final read pass."""
    idle = (None, False, None)
    steps = [idle, idle]
    steps += [(row, False, None) for row in outside_in()]
    steps += [(row, True, (row + 1) % WORDS) for row in range(WORDS)]
    steps += [idle]
    steps += [(None, False, row) for row in outside_in()]
    steps += [idle]

    memory, rdata, found = [None] * WORDS, None, []
    for index, (write_row, inverse, read_row) in enumerate(steps):
        if read_row is not None:
            rdata = memory[read_row]
        data = 0
        if write_row is not None:
            data = checkerboard(write_row, inverse)
            memory[write_row] = data
        found.append(Cycle(index, write_row, data, read_row, rdata))
    return found
