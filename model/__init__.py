"""COIR's link model (architecture.md, "Model").

    model.figures   the figures of a corner, measured in ngspice by the bench `budget`; model/data/C.json
    model.link      peak distortion and the statistical eye with the IIR DFE; the budget's margins
    model.byte      the byte as a bit-level decision function (the logic benches' reference)
    model.plots     the statistical eyes and the ss bathtub (docs/plots/)
"""
