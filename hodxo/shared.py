import fcntl
import hashlib
import json
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "build" / "points"  # make signoff empties it before each run
SOURCES = ("hodxo/*.py", "benches/*.sp")  # what a search's result depends on, besides its decks


# ONE SEARCH A CORNER
# Several benches of one corner need the same regulated point. The first to ask runs the
# search and stores its result under a key of all that the result depends on: the corner's
# header, the netlist without its comments, the supply and the sources of the search. The
# others wait on the key's lock and read the result back.
def netlist_body(text):
    return "\n".join(line for line in text.splitlines() if not line.startswith("*"))


def key(*parts):
    digest = hashlib.sha256()
    for part in parts:
        digest.update(part.encode())
        digest.update(b"\0")
    for pattern in SOURCES:
        for path in sorted(ROOT.glob(pattern)):
            digest.update(path.name.encode())
            digest.update(path.read_bytes())
    return digest.hexdigest()[:24]


def once(name, compute, encode, decode, origin, folder=FOLDER):
    # Returns the value and the folder whose run made it, or None when made here.
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stored = folder / f"{name}.json"
    with (folder / f"{name}.lock").open("w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if stored.is_file():
            record = json.loads(stored.read_text())
            return decode(record["value"]), record["origin"]
        value = compute()
        part = folder / f"{name}.part"
        part.write_text(json.dumps({"origin": str(origin), "value": encode(value)}))
        os.replace(part, stored)
        return value, None
