"""Implant enclosure of diffusion and tap, a KLayout script"""
import pya

ENCLOSURE = 0.125  # nsd.5a and psd.5a
DIFF, TAP, NSDM, PSDM = (65, 20), (65, 44), (93, 44), (94, 20)

# Read the GDS that klayout's -rd gds=FILE names
layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()


def region(layer):
    return pya.Region(top.begin_shapes_rec(layout.layer(*layer))).merged()


# Split the diffusion and tap by the implant that dopes them
active = region(DIFF) + region(TAP)
doped = {"nsd.5a": (active & region(NSDM), region(NSDM), active & region(PSDM)),
         "psd.5a": (active & region(PSDM), region(PSDM), active & region(NSDM))}
print(f"cell {top.name}: {active.count()} diffusion and tap shapes")

for rule, (inside, implant, opposite) in doped.items():
    # Leave out the edges that butt diffusion of the other type
    edges = inside.edges() - (inside.edges() & opposite.edges())

    # Flag edges too close to the implant's edge, and those on or beyond it
    close = edges.enclosed_check(implant.edges(), int(round(ENCLOSURE / layout.dbu)))
    beyond = edges.outside_part(implant.sized(-1))
    markers = [pair.first.bbox().center().to_dtype(layout.dbu) for pair in close.each()]
    markers += [edge.bbox().center().to_dtype(layout.dbu) for edge in beyond.each()]
    for point in markers:
        print(f"violation {rule} {point.x:.3f} {point.y:.3f}")
    print(f"rule {rule}: {edges.count()} edges, {len(markers)} violations")
