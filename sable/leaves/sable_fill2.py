# FILL2 leaf

from sable.leaves.fill import draw_fill

NAME = 'sable_fill2'
COLUMNS = 2


def draw(rules, template):
    return draw_fill(NAME, COLUMNS, rules, template)
