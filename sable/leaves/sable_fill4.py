# FILL4 leaf

from sable.leaves.fill import draw_fill

NAME = 'sable_fill4'
COLUMNS = 4


def draw(rules, template):
    return draw_fill(NAME, COLUMNS, rules, template)
