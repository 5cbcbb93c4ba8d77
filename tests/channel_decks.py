import re


def check_channel_decks(decks, shared):
    """Each channel's deck holds only its title, its cell and the include of the shared bench, the titles differ only
    in the cell's name, and the shared bench names no cell and places nothing."""
    titles = []
    for cell, deck in decks.items():
        title, *lines = deck.read_text().splitlines()
        titles.append(title.replace(cell, "CELL"))
        kept = [line.strip() for line in lines if line.strip() and not line.lstrip().startswith("*")]
        assert kept == [f"xdut vdd 0 en out {cell}", f".include $ROOT/benches/{shared.name}", ".end"]
    assert len(set(titles)) == 1
    text = shared.read_text()
    assert not re.search(r"ring_nmos|ring_pmos", text)
    assert not re.search(r"(?im)^\s*(x\S*\s|\.end\s*$|\.inc|\.lib)", text)
