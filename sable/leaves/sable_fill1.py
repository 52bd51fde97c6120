# FILL1 leaf

from sable.leaves.fill import draw_fill

NAME = 'sable_fill1'
COLUMNS = 1


def draw(rules, template):
    return draw_fill(NAME, COLUMNS, rules, template)
