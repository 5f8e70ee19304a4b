from dataclasses import dataclass

BIT_CYCLES = 128          # clk1p5 cycles a back-channel bit (64 clk750 cycles)
MARKER_MIN_BITS = 12
SLOT_FIRST_BITS = 4
SLOT_BITS = 64
SLOTS = 16
FIELDS = (("chip_id", 4), ("hcode", 6), ("vcode", 7), ("count", 16))
FRAME_BITS = 1 + sum(width for _, width in FIELDS) + 8
LINE_BITS = FRAME_BITS + (FRAME_BITS - 1) // 8
START_LAG_LIMIT = BIT_CYCLES // 4


class FrameError(ValueError):
    pass


@dataclass
class Frame:
    marker_end: int       # cycle at which the line rose after the marker
    slot: int
    start: int            # cycle of the start bit's falling edge
    bits: list            # line bits, release bits included
    chip_id: int = -1
    hcode: int = -1
    vcode: int = -1
    count: int = -1
    good: bool = False
    fault: str = ""


def crc8(bits, polynomial=0x07, initial=0xFF):
    """CRC-8, MSB first, no final xor."""
    crc = initial
    for bit in bits:
        if bit not in (0, 1):
            raise FrameError(f"bit {bit!r} is not 0 or 1")
        feedback = ((crc >> 7) & 1) ^ bit
        crc = (crc << 1) & 0xFF
        if feedback:
            crc ^= polynomial
    return crc


def field_bits(value, width):
    if not 0 <= value < 1 << width:
        raise FrameError(f"{value} does not fit {width} bits")
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


def payload_bits(chip_id, hcode, vcode, count):
    values = dict(chip_id=chip_id, hcode=hcode, vcode=vcode, count=count)
    bits = []
    for name, width in FIELDS:
        bits += field_bits(values[name], width)
    return bits


def line_bits(chip_id, hcode, vcode, count):
    """The line levels of one frame, one a bit time, with a release bit after every eight frame bits."""
    payload = payload_bits(chip_id, hcode, vcode, count)
    frame = [0] + payload + field_bits(crc8(payload), 8)
    line = []
    for index, bit in enumerate(frame):
        line.append(bit)
        if (index + 1) % 8 == 0 and index + 1 < len(frame):
            line.append(1)
    return line


def unpack(line):
    """Frame fields from the line bits of one slot; the returned fault is empty for a good frame."""
    if len(line) != LINE_BITS:
        return None, f"{len(line)} line bits, expected {LINE_BITS}"
    frame = []
    for index, bit in enumerate(line):
        if (index + 1) % 9 == 0:
            if bit != 1:
                return None, f"release bit {index} is low"
        else:
            frame.append(bit)
    if frame[0] != 0:
        return None, "no start bit"
    payload = frame[1:1 + FRAME_BITS - 9]
    values = {}
    position = 0
    for name, width in FIELDS:
        values[name] = int("".join(str(bit) for bit in payload[position:position + width]), 2)
        position += width
    received = int("".join(str(bit) for bit in frame[-8:]), 2)
    if crc8(payload) != received:
        return values, f"CRC {received:#04x}, expected {crc8(payload):#04x}"
    return values, ""


def markers(levels, bit_cycles=BIT_CYCLES):
    """(start, end) cycles of every low run of the line that a chip takes as a marker."""
    found = []
    start = None
    for cycle, level in enumerate(levels):
        if level not in (0, 1):
            raise FrameError(f"line level {level!r} at cycle {cycle}")
        if level == 0 and start is None:
            start = cycle
        elif level == 1 and start is not None:
            if cycle - start >= MARKER_MIN_BITS * bit_cycles:
                found.append((start, cycle))
            start = None
    return found


def decode(levels, bit_cycles=BIT_CYCLES):
    """Frames in the slots after every marker, and the low cycles that no marker or slot explains.

    Each bit is read at the middle of its nominal bit time, counted from the rise that ends the
    marker. A slot whose line stays high is empty and gives no frame.
    """
    levels = list(levels)
    runs = markers(levels, bit_cycles)
    explained = bytearray(len(levels))
    for start, end in runs:
        explained[start:end] = b"\x01" * (end - start)
    frames = []
    for number, (_, end) in enumerate(runs):
        limit = runs[number + 1][0] if number + 1 < len(runs) else len(levels)
        for slot in range(SLOTS):
            first = end + (SLOT_FIRST_BITS + SLOT_BITS * slot) * bit_cycles
            last = first + SLOT_BITS * bit_cycles
            if first >= limit:
                break
            window = levels[first:min(last, limit)]
            if all(window):
                continue
            low = first + window.index(0)
            frame = Frame(marker_end=end, slot=slot, start=low, bits=[])
            frames.append(frame)
            stop = first + LINE_BITS * bit_cycles
            if stop + START_LAG_LIMIT > limit:
                frame.fault = "slot cut short by the next marker or the record's end"
                explained[first:limit] = b"\x01" * (limit - first)
                continue
            lag = max(0, min(frame.start - first, START_LAG_LIMIT))
            explained[first:stop + lag] = b"\x01" * (stop + lag - first)
            frame.bits = [levels[first + lag + index * bit_cycles + bit_cycles // 2] for index in range(LINE_BITS)]
            values, fault = unpack(frame.bits)
            if values:
                frame.chip_id, frame.hcode, frame.vcode, frame.count = (values[name] for name, _ in FIELDS)
            if not fault and frame.start - first > START_LAG_LIMIT:
                fault = f"start bit {frame.start - first} cycles after the slot's start"
            if not fault and frame.chip_id != slot:
                fault = f"chip {frame.chip_id} in slot {slot}"
            frame.fault = fault
            frame.good = not fault
    stray = [cycle for cycle, level in enumerate(levels) if level == 0 and not explained[cycle]]
    return frames, stray
