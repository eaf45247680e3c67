"""The figures and facts that the README and the docs quote from a record the project's commands make, as data for
tests/flow/doc_claims_check.py. A claim is (document, text, values): the text, with each `{...}` field filled by
Python formatting from the values, must stand in the document word for word (line breaks and runs of blanks count as
one blank). Values are read from the records by the sources of doc_claims_check.py:
  ppa_ratio(cell, corner, quantity)   ours / kit of reports/ppa.json      (make reports/ppa.md)
  energy(cell, key)                   reports/energy_bench.json, typ row   (make reports/energy_bench.json)
  layer(name)                         "layer/datatype" of tech/sg13g2.tech (what the GDS writer draws)
  total_s(path)                       the 'N s in all' of a timing record  (reports/make_time.txt, durations.txt)
A quoted figure that is not listed here is not checked; add it when a document starts to quote one.
"""
M, S = "scv_tlff5_maj3_1", "scv_tlff5_seed4_1"

CLAIMS = [
    ("README.md", "Today maj3 is {:.2f}x the kit's area and {:.2f}x its total delay at typ ({:.2f}x at slow), "
                  "seed4 {:.2f}x and {:.2f}x ({:.2f}x)",
     lambda s: [s.ppa_ratio(M, "typ", "area"), s.ppa_ratio(M, "typ", "total_delay"),
                s.ppa_ratio(M, "slow", "total_delay"), s.ppa_ratio(S, "typ", "area"),
                s.ppa_ratio(S, "typ", "total_delay"), s.ppa_ratio(S, "slow", "total_delay")]),
    ("README.md", "maj3 takes {:.2f}x the kit's energy per cycle ({:.3f} against {:.3f} pJ), seed4 {:.2f}x "
                  "({:.3f} against {:.3f} pJ)",
     lambda s: [s.energy(M, "ratio"), s.energy(M, "ours_pj"), s.energy(M, "kit_pj"),
                s.energy(S, "ratio"), s.energy(S, "ours_pj"), s.energy(S, "kit_pj")]),
    ("README.md", "supply pins on `Metal1.pin` ({}) and signal pins on `Metal2.pin` ({}), labels on `Metal1.text` ({})",
     lambda s: [s.layer("Metal1.pin"), s.layer("Metal2.pin"), s.layer("Metal1.text")]),
    ("README.md", "its Metal2 shapes are drawn again on `Metal2.pin` ({})", lambda s: [s.layer("Metal2.pin")]),
    ("README.md", "565 passed in {} s on 2 cores", lambda s: [s.total_s("tests/flow/durations.txt")]),  # the largest
]
