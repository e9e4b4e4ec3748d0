"""Our own runs of the block's bench decks, outside signoff: the kit's models at a corner are put under
the deck's title line, as signoff does, and ngspice runs the deck in its own folder."""

from __future__ import annotations

from pathlib import Path

from ellfoldsize import kits


class RunError(RuntimeError):
    pass


def compose(deck_text: str, kit: kits.Kit, corner: kits.Corner, cells, seed=None) -> str:
    title, _, body = deck_text.partition("\n")
    header = [kit.corner_library(corner, mismatch=seed is not None)]
    if seed is not None:
        header.append(f".option seed={seed}")
    header += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    header += [f".include {Path(cell).resolve()}" for cell in cells]
    return "\n".join([title, *header, body])


def run(deck: Path, kit: kits.Kit, corner: kits.Corner, cells, folder: Path, seed=None) -> Path:
    """Runs a bench deck at a corner in folder and returns the raw file it wrote."""
    deck = Path(deck)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = compose(deck.read_text(), kit, corner, cells, seed)
    ran = folder / deck.name
    ran.write_text(text)
    for line in text.splitlines():
        if line.startswith("write "):
            raw = folder / line.split()[1]
            break
    else:
        raise RunError(f"{deck} writes no raw file")
    raw.unlink(missing_ok=True)
    status = kit.run_ngspice(ran, ran.with_suffix(".log"))
    if status != 0 or not raw.is_file():
        raise RunError(f"ngspice failed on {ran} (exit {status}), see {ran.with_suffix('.log')}")
    return raw
