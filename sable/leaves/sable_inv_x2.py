# INV_X2 leaf

from sable import placer

NAME = 'sable_inv_x2'
GATE = 'INV_X2'
# inputs from the output end of a series stack
ORDER = ('A',)


def draw(rules, template):
    return placer.draw(NAME, GATE, ORDER, rules, template)
