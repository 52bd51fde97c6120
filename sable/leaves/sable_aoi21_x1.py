# AOI21_X1 leaf

from sable import placer

NAME = 'sable_aoi21_x1'
GATE = 'AOI21_X1'
# pins of the nfet stack from the output end, then of the lone input
ORDER = ('A1', 'A2', 'B1')


def draw(rules, template):
    return placer.draw(NAME, GATE, ORDER, rules, template)
