from pathlib import Path

import pytest

from ubchain import UbchainError, cli, rules
from ubchain.rules import RuleError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "rules"
KIT = ROOT / "rules" / "sky130_cells.csv"


def load(case):
    return rules.load(CASES / case)


def summary(table):
    return [(rule.name, rule.value, rule.flags) for rule in table]


# loader cases

def test_multiline_description():
    table = load("multiline.csv")
    assert summary(table) == [
        ("nwell.5", 0.4, {"TC"}),
        ("nwell.6", 1.03, {"TC"}),
    ]
    assert table.description("nwell.5") == (
        "Min enclosure of deep nwell by nwell (um)\n"
        "Nwells over deep nwell can be merged when closer than nwell.2a")
    assert [rule.line for rule in table] == [2, 4]


def test_section_and_blank_rows():
    table = load("sections.csv")
    assert summary(table) == [
        ("hvtp.1", 0.38, set()),
        ("hvtp.5", 0.265, set()),
        ("npc.2", 0.27, set()),
    ]
    assert table.rule("npc.2").line == 9


def test_flags_table_stripped():
    table = load("flags_table.csv")
    assert summary(table) == [
        ("difftap.10", 0.18, {"NE", "P"}),
        ("difftap.11", 0.13, set()),
    ]
    assert "P" not in table and "Use" not in table


def test_utf8_description():
    table = load("utf8.csv")
    assert table.description("li.6.-") == "Min area of li (µm²)"
    assert table.value("li.6.-") == 0.0561


def test_byte_order_mark():
    table = load("bom.csv")
    assert summary(table) == [("ct.4", 0.0, {"P"})]


def test_missing_values():
    table = load("missing_values.csv")
    assert summary(table) == [
        ("nwell.5a", None, set()),
        ("nwell.5b", None, set()),
        ("licon.18", None, set()),
        ("poly.1a", 0.15, set()),
    ]


def test_kit_spelling_of_no_value():
    table = load("na_value.csv")
    assert summary(table) == [
        ("difftap.2a", None, {"P"}),
        ("difftap.2b", None, set()),
        ("poly.1a", 0.15, set()),
    ]


def test_rule_name_shapes():
    table = load("rule_names.csv")
    assert [rule.name for rule in table] == ["poly.X.1", "ct.irdrop.1", "m1.pd.2a", "row.height", "li.5.-",
                                             "n/psd.10a"]
    assert table.value("m1.pd.2a") == 700


def test_flags_separated_by_commas():
    table = load("comma_flags.csv")
    assert table.rule("difftap.10").flags == frozenset({"DE", "NE", "P"})
    assert table.rule("difftap.11").flags == frozenset({"CU", "IR"})
    assert table.rule("m1.1").flags == frozenset({"P"})


def test_compound_flags():
    table = load("compound_flags.csv")
    assert table.rule("ct.irdrop.1").flags == frozenset({"CU", "IR"})
    assert table.rule("m1.5").flags == frozenset({"P", "AL"})
    assert table.rule("m1.1").flags == frozenset()


def test_spaced_names():
    table = load("spaced_names.csv")
    assert [rule.name for rule in table] == ["n/psd.10a", "n/psd.11", "li.5.-"]
    assert table.value("n/psd.11") == 0.265
    assert "(n/ psd.10a)" in table


def test_repeated_rule_with_same_value():
    table = load("repeated.csv")
    assert summary(table) == [("npc.4", 0.09, set())]


def test_no_flags_table_keeps_last_rule():
    table = load("no_flags.csv")
    names = [rule.name for rule in table]
    assert "m1.15" in table, f"m1.15 lost: the table ends at {names[-1]}"
    assert table.value("m1.15") == 0.03
    assert len(table) == 5


# garbled files

@pytest.mark.parametrize("case, line, text", [
    ("bad_value.csv", 4, "'0.170 *L'"),
    ("bad_columns.csv", 3, "expected 4 fields, found 3"),
    ("bad_duplicate.csv", 4, "bad_duplicate.csv:2"),
    ("bad_utf8.csv", 3, "0xff is not UTF-8"),
    ("bad_utf16_le.csv", 1, "the file is not UTF-8 text: it holds NUL bytes, as UTF-16 does"),
    ("bad_utf16_be.csv", 1, "the file is not UTF-8 text: it holds NUL bytes, as UTF-16 does"),
    ("bad_utf16_bom.csv", 1, "the file is UTF-16, not UTF-8"),
    ("bad_header.csv", 2, "header"),
    ("bad_name_header_case.csv", 4, "'use' is not a rule name"),
    ("bad_name_flag_letter.csv", 3, "'P' is not a rule name"),
    ("bad_name_bom.csv", 3, "'\\ufeffct.4' is not a rule name"),
    ("bad_name_section_tab.csv", 3, "'Section\\tnwell.2' is not a rule name"),
    ("bad_value_underscore.csv", 3, "'0_140', which is not a plain decimal number"),
    ("bad_value_full_width.csv", 3, "'\uff10.\uff11\uff14\uff10', which is not a plain decimal number"),
    ("bad_value_negative.csv", 2, "'-0.140', which is not a plain decimal number"),
    ("bad_value_exponent.csv", 2, "'1.4e-1', which is not a plain decimal number"),
    ("bad_flags.csv", 2, "flag 'P;NE', which is not a word of letters"),
])
def test_garbled_file(case, line, text):
    path = CASES / case
    with pytest.raises(RuleError) as caught:
        rules.load(path)
    message = str(caught.value)
    assert message.startswith(f"{path}:{line}: ")
    assert text in message
    assert "\n" not in message


def test_missing_file(tmp_path):
    path = tmp_path / "absent.csv"
    with pytest.raises(RuleError, match="absent.csv"):
        rules.load(path)


def test_rule_error_is_ubchain_error():
    assert issubclass(RuleError, UbchainError)


# lookups

def test_absent_rule():
    table = rules.load(KIT)
    with pytest.raises(RuleError, match=r"rule nokit\.1 is not in .*sky130_cells\.csv"):
        table.value("nokit.1")
    with pytest.raises(RuleError, match=r"nokit\.1"):
        table.rule("nokit.1")


def test_valueless_rule():
    table = rules.load(KIT)
    with pytest.raises(RuleError, match=r"rule licon\.16 has no value"):
        table.value("licon.16")


def test_load_all_merges(tmp_path):
    extra = tmp_path / "extra.csv"
    extra.write_text("Name,Description,Flags,Value\nm1.15,Same rule,CU,0.03\nnokit.1,Made-up rule,,1.5\n")
    table = rules.load_all([CASES / "no_flags.csv", extra])
    assert len(table) == 6
    assert table.value("nokit.1") == 1.5
    assert table.rule("m1.15").path == str(CASES / "no_flags.csv")
    assert table.paths == [str(CASES / "no_flags.csv"), str(extra)]


def test_load_all_conflict(tmp_path):
    extra = tmp_path / "extra.csv"
    extra.write_text("Name,Description,Flags,Value\nm1.15,Other value,CU,0.05\n")
    with pytest.raises(RuleError) as caught:
        rules.load_all([CASES / "no_flags.csv", extra])
    message = str(caught.value)
    assert f"{extra}:2" in message
    assert f"{CASES / 'no_flags.csv'}:6" in message


# kit rules

DOCUMENTED = {
    "ct.4": 0.0,
    "li.5.-": 0.08,
    "li.6.-": 0.0561,
    "m1.15": 0.03,
    "npc.2": 0.27,
    "npc.4": 0.09,
    "difftap.10": 0.18,
    "difftap.11": 0.13,
    "hvtp.3": 0.18,
    "hvtp.5": 0.265,
    "hvtp.6": 0.265,
    "n/psd.10a": 0.265,
    "n/psd.10b": 0.255,
    "n/psd.11": 0.265,
}


@pytest.mark.parametrize("name, value", DOCUMENTED.items())
def test_kit_value(name, value):
    assert rules.load(KIT).value(name) == value


@pytest.mark.parametrize("name", ["licon.16", "licon.18", "poly.11"])
def test_kit_valueless(name):
    table = rules.load(KIT)
    assert name in table
    assert table.rule(name).value is None


def test_kit_flags_stripped():
    table = rules.load(KIT)
    flags = {"P", "A", "AL", "CU", "DE", "DNF", "IR", "NC", "NE", "RC", "RR", "TC"}
    assert not flags & {rule.name for rule in table}
    assert "Use" not in table
    assert set().union(*(rule.flags for rule in table)) <= flags


@pytest.mark.parametrize("path", [KIT, ROOT / "rules" / "ubchain_template.csv"])
def test_committed_tables_load(path):
    table = rules.load(path)
    assert len(table) > 10
    assert all(rules.NAME.fullmatch(rule.name) for rule in table)


def test_kit_leaves_out_non_numeric_rules():
    table = rules.load(KIT)
    assert "licon.3" not in table and "ct.3" not in table


# command line

def test_cli_lists_rules(capsys):
    assert cli.main(["rules", "load", str(KIT), "--list"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == f"{len(rules.load(KIT))} rules from {KIT}"
    assert any(line.split()[:3] == ["m1.15", "0.03", "CU"] for line in lines)
    assert any(line.split()[:3] == ["licon.16", "-", "P"] for line in lines)


def test_cli_garbled_file(capsys):
    path = CASES / "bad_columns.csv"
    assert cli.main(["rules", "load", str(path), "--list"]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.count("\n") == 1
    assert f"{path}:3" in output.err
