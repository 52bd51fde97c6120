# TIEHI leaf

from sable.leaves.tie import draw_tie

NAME = 'sable_tiehi'


def draw(rules, template):
    return draw_tie(NAME, 'HI', rules, template)
