# ----------------------------------------------------------------------------
# cache.py  measured numbers stored under a SHA-256 key
# ----------------------------------------------------------------------------

import hashlib
import json
import os

# Raise this whenever measure.py or the run procedure changes what a number means.
MEASURE_VERSION = "5"


def file_digest(path):
    digest = hashlib.sha256()
    with open(path, "rb") as handle:
        for block in iter(lambda: handle.read(1 << 20), b""):
            digest.update(block)
    return digest.hexdigest()


class CellKey:
    """The part of every key that is fixed for one cell, flavour and corner."""

    def __init__(self, deck_text, cell_text, model_path, osdi_path, thresholds, derate, ngspice_version,
                 netlist_path=""):
        # The include paths are taken out of the deck text, because the
        # netlist and model contents are keyed on their own.
        deck_text = deck_text.replace(model_path, "MODEL")
        if netlist_path:
            deck_text = deck_text.replace(netlist_path, "NETLIST")
        base = {
            "deck": hashlib.sha256(deck_text.encode()).hexdigest(),
            "cell": hashlib.sha256(cell_text.encode()).hexdigest(),
            "model": file_digest(model_path),
            "osdi": file_digest(osdi_path) if osdi_path else None,
            "thresholds": {key: thresholds[key] for key in sorted(thresholds)},
            "derate": derate,
            "measure": MEASURE_VERSION,
            "ngspice": ngspice_version,
        }
        self.base = json.dumps(base, sort_keys=True)

    def key(self, point):
        text = self.base + json.dumps(point, sort_keys=True)
        return hashlib.sha256(text.encode()).hexdigest()


class Cache:
    def __init__(self, folder):
        self.folder = folder
        self.hits = 0
        self.misses = 0

    def _path(self, key):
        return os.path.join(self.folder, key[:2], key[2:] + ".json")

    def get(self, key):
        path = self._path(key)
        if not os.path.isfile(path):
            self.misses += 1
            return None
        with open(path) as handle:
            self.hits += 1
            return json.load(handle)

    def put(self, key, numbers):
        path = self._path(key)
        os.makedirs(os.path.dirname(path), exist_ok=True)
        temporary = f"{path}.{os.getpid()}.tmp"
        with open(temporary, "w") as handle:
            json.dump(numbers, handle)
        os.replace(temporary, path)
