import codecs
import csv
import io
import re
from dataclasses import dataclass
from pathlib import Path

from ubchain import UbchainError

HEADER = ["Name", "Description", "Flags", "Value"]

# ASCII only: str.isdigit and \w would take full-width digits and other scripts
NAME = re.compile(r"[A-Za-z0-9/-]+(\.[A-Za-z0-9/-]+)+")
VALUE = re.compile(r"[0-9]+(\.[0-9]*)?|\.[0-9]+")
FLAG = re.compile(r"[A-Za-z]+")
NO_VALUE = {"", "N/A", "NA"}


class RuleError(UbchainError):
    pass


@dataclass(frozen=True)
class Rule:
    name: str
    description: str
    flags: frozenset[str]
    value: float | None
    path: str
    line: int

    def listing(self):
        value = show(self.value)
        flags = " ".join(sorted(self.flags)) or "-"
        description = " ".join(self.description.split())
        return f"{self.name:<14} {value:>8}  {flags:<8} {description}"


class RuleTable:
    def __init__(self, rules=(), paths=()):
        self.paths = list(paths)
        self._rules = {}
        for rule in rules:
            self._add(rule)

    def _add(self, rule):
        known = self._rules.get(rule.name)
        if known is None:
            self._rules[rule.name] = rule
        elif known.value != rule.value:
            raise RuleError(
                f"{rule.path}:{rule.line}: rule {rule.name} is {show(rule.value)} here "
                f"but {show(known.value)} at {known.path}:{known.line}")

    def __iter__(self):
        return iter(self._rules.values())

    def __len__(self):
        return len(self._rules)

    def __contains__(self, name):
        return normal_name(name) in self._rules

    def rule(self, name):
        try:
            return self._rules[normal_name(name)]
        except KeyError:
            files = ", ".join(self.paths) or "the rule table"
            raise RuleError(f"rule {name} is not in {files}") from None

    def value(self, name):
        rule = self.rule(name)
        if rule.value is None:
            raise RuleError(f"rule {rule.name} has no value ({rule.path}:{rule.line})")
        return rule.value

    def description(self, name):
        return self.rule(name).description


def show(value):
    return "-" if value is None else f"{value:g}"


def normal_name(text):
    """The name without its enclosing parentheses and the kit's spaces after a slash, as in (n/ psd.11)."""
    name = text.strip()
    if name.startswith("(") and name.endswith(")"):
        name = name[1:-1].strip()
    return re.sub(r"/\s+", "/", name)


def load(path):
    return RuleTable(read_rules(path), [str(path)])


def load_all(paths):
    paths = [str(path) for path in paths]
    return RuleTable([rule for path in paths for rule in read_rules(path)], paths)


def read_rules(path):
    path = str(path)
    records = read_records(path)
    if not records or [field.strip() for field in records[0][1]] != HEADER:
        line = records[0][0] if records else 1
        raise RuleError(f"{path}:{line}: expected the header {','.join(HEADER)}")

    records = [(line, fields) for line, fields in records[1:]
               if not fields[0].lstrip().startswith("Section ")]
    return [parse_row(path, line, fields) for line, fields in strip_flags(records)]


def read_records(path):
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise RuleError(f"{path}: cannot read ({error.strerror})") from None
    if data.startswith((codecs.BOM_UTF16_LE, codecs.BOM_UTF16_BE)):
        raise RuleError(f"{path}:1: the file is UTF-16, not UTF-8 (it starts with a UTF-16 byte-order mark)")
    # UTF-16 without a byte-order mark decodes as UTF-8, with a NUL beside every ASCII character
    if b"\0" in data:
        line = data.count(b"\n", 0, data.index(b"\0")) + 1
        raise RuleError(f"{path}:{line}: the file is not UTF-8 text: it holds NUL bytes, as UTF-16 does")
    try:
        text = data.decode("utf-8-sig")
    except UnicodeDecodeError as error:
        line = data.count(b"\n", 0, error.start) + 1
        raise RuleError(f"{path}:{line}: byte 0x{data[error.start]:02x} is not UTF-8") from None

    # csv counts physical lines, so a record starts one line after the previous one ended
    reader = csv.reader(io.StringIO(text, newline=""))
    records = []
    start = 1
    try:
        for fields in reader:
            if any(field.strip() for field in fields):
                records.append((start, fields))
            start = reader.line_num + 1
    except csv.Error as error:
        raise RuleError(f"{path}:{start}: {error}") from None
    return records


def strip_flags(records):
    found = False
    for index, (line, fields) in enumerate(records):
        if [field.strip() for field in fields[:2]] == ["Use", "Explanation"]:
            found = True
            break
    if found:
        records = records[:index]
    return records


def parse_row(path, line, fields):
    where = f"{path}:{line}"
    if len(fields) != len(HEADER):
        raise RuleError(f"{where}: expected {len(HEADER)} fields, found {len(fields)}")

    name, description, flags, text = (field.strip() for field in fields)
    given, name = name, normal_name(name)
    if not name:
        raise RuleError(f"{where}: rule has no name")
    if not NAME.fullmatch(name):
        raise RuleError(f"{where}: {given!r} is not a rule name (two or more parts joined by dots, "
                        "each of letters, digits, '/' or '-')")
    return Rule(name, description, parse_flags(where, name, flags), parse_value(where, name, text), path, line)


def parse_flags(where, name, text):
    flags = [flag for flag in re.split(r"[\s,]+", text) if flag]
    strange = [flag for flag in flags if not FLAG.fullmatch(flag)]
    if strange:
        raise RuleError(f"{where}: rule {name} has flag {strange[0]!r}, which is not a word of letters")
    return frozenset(flags)


def parse_value(where, name, text):
    if text.upper() in NO_VALUE:
        return None
    if not VALUE.fullmatch(text):
        raise RuleError(f"{where}: rule {name} has value {text!r}, which is not a plain decimal number")
    return float(text)
