# ---------------------------------------------------------------
# page.py : ump_mutex_1 datasheet sections and kit comparison
# ---------------------------------------------------------------

# kit cells of the kit latch, each with its count in the bench
KIT_BUILD = {
    "sky130_fd_sc_hd__nand2_1": 2,
    "sky130_fd_sc_hd__inv_1":   2,
}
KIT_NAME = "kit NAND latch"

# label, own figure, kit figure, ratio, unit, phrase
KIT_ROWS = [
    ("Grant, R1 to G1 with R2 low (ps)",   "mutex_grant_ps",    "kitmutex_grant_ps",    "grant_ratio",    "ps", "the grant"),
    ("Release, R1 to G1 fall (ps)",        "mutex_release_ps",  "kitmutex_release_ps",  "release_ratio",  "ps", "the release"),
    ("Hand-over, R2 fall to G1 rise (ps)", "mutex_handover_ps", "kitmutex_handover_ps", "handover_ratio", "ps", "the hand-over"),
    ("Energy, grant and release (fJ)",     "mutex_energy_fj",   "kitmutex_energy_fj",   "energy_ratio",   "fJ", "energy"),
    ("Leakage, both requests low (pW)",    "mutex_leakage_pw",  "kitmutex_leakage_pw",  "leakage_ratio",  "pW", "leakage"),
]

# label, specification row, unit, decimals
FIGURE_TABLES = {
    "decision": [
        ("Resolution time constant (ps)",             "mutex_tau",        "ps", 1),
        ("Losing grant while the other is high (%)",  "mutex_overlap",    "%",  2),
        ("Largest excursion of a low grant (%)",      "mutex_glitch",     "%",  2),
        ("Separations resolved",                      "mutex_resolved",   "-",  0),
        ("Separations in the fit",                    "mutex_fitted",     "-",  0),
        ("Separations unresolved",                    "mutex_unresolved", "-",  0),
    ],
    "tie": [
        ("ump_mutex_1, lower grant through a tie (%)",           "mutex_tie_pct",     "%", 2),
        ("kit NAND latch, lower grant through a tie (%)",        "kitmutex_tie_pct",  "%", 2),
        ("ump_mutex_1, lower grant through a hand-over (%)",     "mutex_pass_pct",    "%", 2),
        ("kit NAND latch, lower grant through a hand-over (%)",  "kitmutex_pass_pct", "%", 2),
    ],
    "filter": [
        ("Latch split raising a grant, corner supply (%)", "mutex_filter_split",     "%", 1),
        ("Latch split raising a grant, lowest supply (%)", "mutex_filter_split_low", "%", 1),
        ("Highest grant with the latch balanced (%)",      "mutex_filter_balanced",  "%", 3),
    ],
}

FUNCTION_TEXT = """\
{description[Function]}

The grants follow the table below, where "no change" means that a grant keeps its last value.

{table}"""

DECISION_TEXT = """\
A tie is resolved in unbounded time. The time that the latch takes to leave its balanced state grows with the \
logarithm of the inverse of the request separation, with the resolution time constant as its slope, and at an \
exact tie a noiseless simulation of a symmetric cell may never leave it. The figures below are from the bench \
mutex of signoff/umpirecells.toml on the extracted cell, with each grant loaded as in the block. It runs request \
separations from the largest to the smallest of the bench in both orders and an exact tie, fits the time \
constant to the resolved separations of the fit range, and lists a separation that has not resolved within its \
simulated time as unresolved, never as a decision. Levels are given as a share of the supply.

{table[decision]}

At an exact tie the kit NAND latch drives both grants to a middle level at once, while the filters of \
ump_mutex_1 hold both grants low until the latch has resolved. The table below gives the higher level of the \
lower grant through the tie and through a hand-over from G2 to G1, in the comparison bench.

{table[tie]}"""

SIZING_TEXT = """\
{description[Circuit]}

{sizing}

The widths are read from the committed CDL. Where a stage has more than one width, each is followed by the gates \
of its devices."""

FILTER_TEXT = """\
The filter is sized so that no grant rises while the latch is near its balanced state, at the corner's supply \
and at 0.6 V, the lowest supply that the block is run at. The bench mutex_filter of signoff/umpirecells.toml holds both \
requests high, drives the two latch nodes apart symmetrically from the balanced point, and gives the split between \
them, as a share of the supply, at which a grant first reaches the glitch limit of the specification. A larger \
split is a wider margin. The same bench gives the highest grant level with the latch held exactly balanced.

{table[filter]}"""

KIT_TEXT = """\
The kit NAND latch is the latch of ump_mutex_1 without its filters, built from the kit cells below, since the kit \
has no cell that passes a grant only once the latch has resolved. The area of each is taken from the kit's typical \
Liberty file, and the kit latch's area is their sum.

{parts}

Both were simulated side by side in one deck (bench {bench} of signoff/umpirecells.toml), ump_mutex_1 as its \
extracted layout, at {slew} ps input slew and {load} fF on each grant. The energy is the supply energy of one \
grant and its release, and the leakage is that of the state with both requests low.

{comparison}

{losses} The kit NAND latch in turn fails at a tie, where both of its grants stand at a middle level \
(section Decision and Metastability)."""

# builder, title, text (None for the builder's own)
SECTIONS = [
    ("function",  "Function",                          FUNCTION_TEXT),
    ("pins",      "Pins",                              None),
    ("layout",    "Layout",                            None),
    ("switching", "Switching Characteristics",         None),
    ("leakage",   "Leakage",                           None),
    ("figures",   "Decision and Metastability",        DECISION_TEXT),
    ("sizing",    "Sizing",                            SIZING_TEXT),
    ("figures",   "Filter Margin",                     FILTER_TEXT),
    ("kit",       "Comparison with the Kit NAND Latch", KIT_TEXT),
]
