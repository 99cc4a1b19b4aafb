import re
from pathlib import Path

import numpy as np

from bucor.measure import MeasurementError

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
NOT_FINITE = re.compile(r"[-+]?(?:nan|inf|infinity)", re.IGNORECASE)


def _text(path):
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise MeasurementError(f"{path.name} is missing from {path.parent}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasurementError(f"{path.name} cannot be read: {error}") from None


def _number(word, where):
    if NUMBER.fullmatch(word):
        return float(word)
    if NOT_FINITE.fullmatch(word):
        raise MeasurementError(f"{where} is {word}")
    raise MeasurementError(f"{where}: '{word}' is not a number")


# WRDATA TABLES

class Table:
    def __init__(self, path, names, columns):
        self.path = Path(path)
        self.names = names
        self.columns = columns

    def __len__(self):
        return len(next(iter(self.columns.values())))

    def _key(self, name):
        name = name.lower()
        if name in self.columns:
            return name
        branch = re.fullmatch(r"i\((.+)\)", name)
        alias = f"{branch[1]}#branch" if branch else re.sub(r"^(.+)#branch$", r"i(\1)", name)
        return alias if alias in self.columns else None

    def has(self, name):
        return self._key(name) is not None

    def _column(self, name):
        key = self._key(name)
        if key is None:
            shown = " ".join(self.names[:12]) + (" ..." if len(self.names) > 12 else "")
            raise MeasurementError(f"{self.path.name} has no column {name} (it has: {shown})")
        return self.columns[key]

    def real(self, name):
        values = self._column(name)
        if np.iscomplexobj(values):
            raise MeasurementError(f"{self.path.name}: {name} is complex (two columns), a real vector was expected")
        return values

    def complex(self, name):
        values = self._column(name)
        if not np.iscomplexobj(values):
            raise MeasurementError(f"{self.path.name}: {name} has one column, an ac vector has two (real, imaginary)")
        return values

    @property
    def scale(self):
        return self.columns[self.names[0]]


def read_table(path, least=1):
    """A file of wrdata with wr_singlescale and wr_vecnames. Two neighbouring columns of one name are an ac vector."""
    path = Path(path)
    lines = _text(path).splitlines()
    numbered = [(number, line.split()) for number, line in enumerate(lines, 1) if line.strip()]
    if not numbered:
        raise MeasurementError(f"{path.name} is empty")

    # header
    first, names = numbered[0]
    names = [name.lower() for name in names]
    if any(NUMBER.fullmatch(name) for name in names):
        raise MeasurementError(f"{path.name} line {first} is not a header of vector names (set wr_vecnames)")

    # rows
    rows = []
    for number, words in numbered[1:]:
        if len(words) != len(names):
            raise MeasurementError(f"{path.name} line {number}: {len(words)} values under {len(names)} column names")
        rows.append([_number(word, f"{path.name} line {number}, column {name}") for word, name in zip(words, names)])
    if len(rows) < least:
        raise MeasurementError(f"{path.name} has {len(rows)} rows of data, too few (at least {least})")
    data = np.array(rows, dtype=float)

    # vectors
    columns, order, i = {}, [], 0
    while i < len(names):
        name = names[i]
        if name in columns:
            raise MeasurementError(f"{path.name}: column {name} appears more than once (set wr_singlescale)")
        if i + 1 < len(names) and names[i + 1] == name:
            columns[name] = data[:, i] + 1j * data[:, i + 1]
            i += 2
        else:
            columns[name] = data[:, i]
            i += 1
        order.append(name)
    return Table(path, order, columns)


def read_number(path):
    """One number alone, as ngspice's echo writes it, or one 'name = number' line, as its print writes it."""
    path = Path(path)
    lines = [line.strip() for line in _text(path).splitlines() if line.strip()]
    if len(lines) != 1:
        raise MeasurementError(f"{path.name} must hold one number, it has {len(lines)} lines")
    word = re.sub(r"^[A-Za-z_][\w.()#]*\s*=\s*", "", lines[0])
    return _number(word, path.name)


# ASCII RAW FILES

class Raw:
    def __init__(self, path, names, kinds, values):
        self.path = Path(path)
        self.names = names
        self.kinds = kinds
        self.values = values

    def has(self, name):
        return name.lower() in self.names

    def value(self, name, point=0):
        if name.lower() not in self.names:
            raise MeasurementError(f"{self.path.name} has no variable {name}")
        return float(self.values[point, self.names.index(name.lower())])

    def node_voltages(self):
        found = []
        for index, (name, kind) in enumerate(zip(self.names, self.kinds)):
            if kind != "voltage" or name.startswith(("i(", "@")) or "#branch" in name:
                continue
            found.append((name, float(self.values[0, index])))
        return found


def read_raw(path):
    path = Path(path)
    lines = _text(path).splitlines()

    # header
    header, i = {}, 0
    while i < len(lines) and lines[i].split(":")[0].strip() not in ("Variables", "Values", "Binary"):
        key, _, value = lines[i].partition(":")
        header[key.strip().lower()] = value.strip()
        i += 1
    if i == len(lines) or lines[i].split(":")[0].strip() != "Variables":
        raise MeasurementError(f"{path.name} is not an ngspice raw file (no Variables section)")
    if "complex" in header.get("flags", "").lower():
        raise MeasurementError(f"{path.name} holds complex values, an operating point was expected")
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError):
        raise MeasurementError(f"{path.name} has no readable 'No. Variables' and 'No. Points'") from None

    # variables
    names, kinds = [], []
    for offset, line in enumerate(lines[i + 1: i + 1 + count]):
        words = line.split()
        if len(words) < 3 or words[0] != str(offset):
            raise MeasurementError(f"{path.name} line {i + 2 + offset}: '{line.strip()}' is not variable {offset}")
        names.append(words[1].lower())
        kinds.append(words[2].lower())
    i += 1 + count
    if len(names) != count or i >= len(lines) or lines[i].split(":")[0].strip() != "Values":
        raise MeasurementError(f"{path.name} has no ASCII Values section after its {count} variables")

    # values
    words = " ".join(lines[i].partition(":")[2:] + tuple(lines[i + 1:])).split()
    if len(words) != points * (count + 1):
        raise MeasurementError(f"{path.name} has {len(words)} words of values, {points} points of {count} "
                               "variables need " + str(points * (count + 1)))
    values = np.empty((points, count))
    for point in range(points):
        row = words[point * (count + 1): (point + 1) * (count + 1)]
        if row[0] != str(point):
            raise MeasurementError(f"{path.name}: values of point {point} start with '{row[0]}'")
        for index, word in enumerate(row[1:]):
            values[point, index] = _number(word, f"{path.name} point {point}, {names[index]}")
    return Raw(path, names, kinds, values)


# TRIM RECORDS

def read_record(path):
    """Lines of 'key value ...' as a list of (key, [words]), in file order."""
    path = Path(path)
    entries = []
    for number, line in enumerate(_text(path).splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) < 2:
            raise MeasurementError(f"{path.name} line {number}: '{line.strip()}' has no value")
        entries.append((words[0], words[1:]))
    if not entries:
        raise MeasurementError(f"{path.name} is empty")
    return entries


def record_value(entries, key, path, column=0):
    found = [words for name, words in entries if name == key]
    if len(found) != 1:
        raise MeasurementError(f"{Path(path).name} has {len(found)} lines '{key}', one was expected")
    if column >= len(found[0]):
        raise MeasurementError(f"{Path(path).name} line '{key}' has no column {column + 1}")
    return _number(found[0][column], f"{key} in {Path(path).name}")


def record_rows(entries, key, path, skip=0):
    """The numeric words of every line under key, in order, after the first skip words."""
    return [[_number(word, f"{key} in {Path(path).name}") for word in words[skip:]]
            for name, words in entries if name == key]
