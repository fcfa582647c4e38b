from ubchain import ROOT

PATH = ROOT / "signoff" / "pending"


def keys(text=None):
    """The keys of signoff/pending's rows, from the text given or else from the file."""
    if text is None:
        text = PATH.read_text()
    return {line.split()[0] for line in text.splitlines() if line.strip() and not line.lstrip().startswith("#")}


def disagreement(key, failing, listed, what):
    """The error when a failing item has no row in signoff/pending or a passing one still has, else None."""
    if failing and key not in listed:
        return f"{what} fails and {key} is not in signoff/pending"
    if not failing and key in listed:
        return f"{what} passes and {key} is still in signoff/pending"
    return None
