# TIELO leaf

from sable.leaves.tie import draw_tie

NAME = 'sable_tielo'


def draw(rules, template):
    return draw_tie(NAME, 'LO', rules, template)
