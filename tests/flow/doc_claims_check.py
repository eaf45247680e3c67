#!/usr/bin/env python3
"""Every figure that a document quotes from a record (tests/flow/doc_claims.py) stands in the document as the record
gives it now. A claim whose record, key or document is missing, or whose text is not found word for word, fails; a
record that cannot be parsed fails.

usage: doc_claims_check.py [--root DIR] [--claims FILE.py]
  --root    where the documents and records are read (the repository by default; a test passes a planted copy)
  --claims  the claims module (tests/flow/doc_claims.py by default)
Prints one 'PASS claim_<k>' / 'FAIL claim_<k>: why' line per claim; exit 1 on any failure or when nothing was checked.
"""
import argparse
import importlib.util
import json
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "flow"))
import unmet  # noqa: E402  (recorded_total: the 'N s in all' of a timing record)


class Sources:
    """The records a claim reads; each is loaded when first asked for. A missing file or key raises KeyError with
    what is missing, never a default."""

    def __init__(self, root):
        self.root = root
        self.cache = {}

    def _json(self, rel):
        if rel not in self.cache:
            p = os.path.join(self.root, rel)
            if not os.path.exists(p):
                raise KeyError(f"{rel} missing")
            try:
                self.cache[rel] = json.load(open(p))
            except ValueError as e:
                raise KeyError(f"{rel}: not JSON ({e})")
        return self.cache[rel]

    @staticmethod
    def _get(d, rel, *keys):
        for k in keys:
            if not isinstance(d, dict) or k not in d:
                raise KeyError(f"{rel}: no {'.'.join(keys)}")
            d = d[k]
        return d

    def ppa_ratio(self, cell, corner, quantity):
        kit, ours = self._get(self._json("reports/ppa.json"), "reports/ppa.json", cell, corner, quantity)
        return ours / kit

    def energy(self, cell, key):
        return self._get(self._json("reports/energy_bench.json"), "reports/energy_bench.json", cell, "typ", key)

    def layer(self, name):
        rel = "tech/sg13g2.tech"
        p = os.path.join(self.root, rel)
        if not os.path.exists(p):
            raise KeyError(f"{rel} missing")
        for line in open(p):
            w = line.split()
            if len(w) >= 4 and w[0] == "layer" and w[1] == name:
                return f"{w[2]}/{w[3]}"
        raise KeyError(f"{rel}: no layer {name}")

    def total_s(self, rel):
        p = os.path.join(self.root, rel)
        if not os.path.exists(p):
            raise KeyError(f"{rel} missing")
        v = unmet.recorded_total(p)   # the unmet list's reader of the same record, so both read one figure
        if v is None:
            raise KeyError(f"{rel}: no 'N s in all'")
        return int(v)


def flat(text):
    return re.sub(r"\s+", " ", text)


def load_claims(path):
    spec = importlib.util.spec_from_file_location("doc_claims", path)
    mod = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(mod)
    return mod.CLAIMS


def check(root, claims):
    """[(name, ok, why)] for every claim."""
    src, docs, out = Sources(root), {}, []
    for k, (doc, text, values) in enumerate(claims):
        name = f"claim_{k}_{os.path.basename(doc).split('.')[0]}"
        try:
            want = flat(text.format(*values(src)))
        except (KeyError, TypeError, ValueError, IndexError, ZeroDivisionError) as e:
            out.append((name, False, f"{doc}: {e}"))
            continue
        p = os.path.join(root, doc)
        if doc not in docs:
            docs[doc] = flat(open(p).read()) if os.path.exists(p) else None
        if docs[doc] is None:
            out.append((name, False, f"{doc} missing"))
        elif want not in docs[doc]:
            out.append((name, False, f"{doc} does not say: {want!r}"))
        else:
            out.append((name, True, ""))
    return out


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--root", default=ROOT)
    ap.add_argument("--claims", default=os.path.join(HERE, "doc_claims.py"))
    a = ap.parse_args()
    res = check(a.root, load_claims(a.claims))
    for name, ok, why in res:
        print(f"{'PASS' if ok else 'FAIL'} {name}{'' if ok else ': ' + why}")
    sys.exit(0 if res and all(ok for _, ok, _ in res) else 1)


if __name__ == "__main__":
    main()
