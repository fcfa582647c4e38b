from ubchain import pending

TEXT = "# open items\n\nbrief:block:area_ratio   missed by 7%\n  ubchain:spec:x  a reason\nbrief:pins:INV_1 one track\n"


def test_keys_of_the_rows():
    assert pending.keys(TEXT) == {"brief:block:area_ratio", "ubchain:spec:x", "brief:pins:INV_1"}
    assert pending.keys("") == set()
    # a key is the row's first word only, so a longer key never stands for a shorter one
    assert "brief:block:area" not in pending.keys(TEXT)


def test_disagreement_in_both_directions():
    listed = pending.keys(TEXT)
    assert pending.disagreement("brief:pins:INV_1", True, listed, "pins: INV_1") is None
    assert pending.disagreement("brief:pins:BUF_2", False, listed, "pins: BUF_2") is None
    assert pending.disagreement("brief:pins:BUF_2", True, listed, "pins: BUF_2") == (
        "pins: BUF_2 fails and brief:pins:BUF_2 is not in signoff/pending")
    assert pending.disagreement("brief:pins:INV_1", False, listed, "pins: INV_1") == (
        "pins: INV_1 passes and brief:pins:INV_1 is still in signoff/pending")


def test_the_file_is_read_without_text():
    assert pending.keys() == pending.keys(pending.PATH.read_text())
