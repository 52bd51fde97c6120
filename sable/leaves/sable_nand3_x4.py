# NAND3_X4 leaf

from sable import placer

NAME = 'sable_nand3_x4'
GATE = 'NAND3_X4'
# inputs from the output end of a series stack
ORDER = ('C', 'B', 'A')


def draw(rules, template):
    return placer.draw(NAME, GATE, ORDER, rules, template)
