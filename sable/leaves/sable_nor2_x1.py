# NOR2_X1 leaf

from sable import placer

NAME = 'sable_nor2_x1'
GATE = 'NOR2_X1'
# pins of the pfet next to the output and of the one next to VPWR
ORDER = ('B', 'A')


def draw(rules, template):
    return placer.draw(NAME, GATE, ORDER, rules, template)
