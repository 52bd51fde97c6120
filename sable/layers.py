# Layer table

from dataclasses import dataclass


@dataclass(frozen=True)
class Cuts:
    gds: tuple
    border: int
    size: int
    separation: int


@dataclass(frozen=True)
class Layer:
    name: str
    gds: tuple
    magic: str | None = None
    plane: str | None = None
    hint: str | None = None
    cuts: Cuts | None = None
    upper_plane: str | None = None


LICON = Cuts((66, 44), 0, 170, 170)
MCON = Cuts((67, 44), 0, 170, 190)
VIA1 = Cuts((68, 44), 55, 150, 170)
VIA2 = Cuts((69, 44), 40, 200, 200)
VIA3 = Cuts((70, 44), 60, 200, 200)

DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LI1 = (67, 20)
MET1 = (68, 20)
MET2 = (69, 20)
MET3 = (70, 20)
MET4 = (71, 20)
BOUNDARY = (235, 4)
AREAID_DIODE = (81, 23)


def _table(*layers):
    return {layer.name: layer for layer in layers}


# Each name is what a generator draws on. A name maps to its mask layers in GDS
# (the first is the body, cuts are generated) and to one Magic type.
LAYERS = _table(
    Layer('nwell', ((64, 20),), 'nwell', 'well'),
    Layer('pwell', (), 'pwell', 'well'),
    Layer('ndiff', (DIFF,), 'ndiff', 'active'),
    Layer('pdiff', (DIFF,), 'pdiff', 'active'),
    Layer('psubdiff', (TAP,), 'psubdiff', 'active'),
    Layer('nsubdiff', (TAP,), 'nsubdiff', 'active'),
    # an n+ to p-substrate diode: Magic streams ndiode out as diff under areaid.diode
    Layer('ndiode', (DIFF, AREAID_DIODE), 'ndiode', 'active'),
    Layer('poly', (POLY,), 'poly', 'active'),
    Layer('nmos', (DIFF, POLY), 'nmos', 'active'),
    Layer('pmoshvt', (DIFF, POLY), 'pmoshvt', 'active'),
    Layer('ndiffc', (DIFF, LI1), 'ndiffc', 'active', cuts=LICON, upper_plane='locali'),
    Layer('pdiffc', (DIFF, LI1), 'pdiffc', 'active', cuts=LICON, upper_plane='locali'),
    Layer('psubdiffcont', (TAP, LI1), 'psubdiffcont', 'active', cuts=LICON, upper_plane='locali'),
    Layer('nsubdiffcont', (TAP, LI1), 'nsubdiffcont', 'active', cuts=LICON, upper_plane='locali'),
    Layer('polycont', (POLY, LI1), 'polycont', 'active', cuts=LICON, upper_plane='locali'),
    Layer('ndiodec', (DIFF, AREAID_DIODE, LI1), 'ndiodec', 'active', cuts=LICON, upper_plane='locali'),
    Layer('li1', (LI1,), 'locali', 'locali'),
    Layer('mcon', (LI1, MET1), 'viali', 'locali', cuts=MCON, upper_plane='metal1'),
    Layer('met1', (MET1,), 'metal1', 'metal1'),
    Layer('via', (MET1, MET2), 'via1', 'metal1', cuts=VIA1, upper_plane='metal2'),
    Layer('met2', (MET2,), 'metal2', 'metal2'),
    Layer('via2', (MET2, MET3), 'via2', 'metal2', cuts=VIA2, upper_plane='metal3'),
    Layer('met3', (MET3,), 'metal3', 'metal3'),
    Layer('via3', (MET3, MET4), 'via3', 'metal3', cuts=VIA3, upper_plane='metal4'),
    Layer('met4', (MET4,), 'metal4', 'metal4'),
    Layer('nsdm', ((93, 44),), hint='NSDM'),
    Layer('psdm', ((94, 20),), hint='PSDM'),
    Layer('hvtp', ((78, 44),), hint='HVTP'),
    Layer('npc', ((95, 20),), hint='NPC'),
)

# Magic writes a label's text on datatype 5 and a port's area on datatype 16.
# The substrate is the exception: its text goes on 64/59 and its port on 122/16.
LABEL_LAYERS = {
    'nwell': ((64, 5), (64, 16)),
    'pwell': ((64, 59), (122, 16)),
    'li1': ((67, 5), (67, 16)),
    'met1': ((68, 5), (68, 16)),
    'met2': ((69, 5), (69, 16)),
    'met3': ((70, 5), (70, 16)),
    'met4': ((71, 5), (71, 16)),
}

# Paint order within a plane: a type listed earlier wins where two overlap.
PLANE_PRIORITY = {
    'active': ['ndiffc', 'pdiffc', 'psubdiffcont', 'nsubdiffcont', 'polycont', 'ndiodec',
               'nmos', 'pmoshvt', 'ndiff', 'pdiff', 'psubdiff', 'nsubdiff', 'ndiode', 'poly'],
    'locali': ['viali', 'ndiffc', 'pdiffc', 'psubdiffcont', 'nsubdiffcont', 'polycont', 'ndiodec', 'locali'],
    'metal1': ['via1', 'viali', 'metal1'],
    'metal2': ['via2', 'via1', 'metal2'],
    'metal3': ['via3', 'via2', 'metal3'],
    'metal4': ['via3', 'metal4'],
    'well': ['nwell', 'pwell'],
}

# Magic's order of types in a .mag file
MAGIC_ORDER = ['nwell', 'pwell', 'nmos', 'pmoshvt', 'ndiff', 'pdiff', 'psubdiff', 'nsubdiff', 'ndiode',
               'ndiffc', 'pdiffc', 'psubdiffcont', 'nsubdiffcont', 'ndiodec', 'poly', 'polycont',
               'locali', 'viali', 'metal1', 'via1', 'metal2', 'via2', 'metal3', 'via3', 'metal4']


def layer(name):
    try:
        return LAYERS[name]
    except KeyError:
        raise KeyError(f'unknown layer {name!r}') from None
