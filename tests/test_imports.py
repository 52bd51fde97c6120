# Floors of the package

import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PACKAGE = ROOT / 'sable'
# Each subpackage is one floor, so a module inside it may import its neighbours.
FLOORS = ('sable.characterize', 'sable.leakage', 'sable.leaves')


def floor(module):
    for name in FLOORS:
        if module == name or module.startswith(f'{name}.'):
            return name
    return module


def module_name(path, root):
    parts = list(path.relative_to(root.parent).with_suffix('').parts)
    if parts[-1] == '__init__':
        parts.pop()
    return '.'.join(parts)


def imports(path, root):
    """The sable modules that one source file imports, by their full names."""
    name = module_name(path, root)
    package = name if path.name == '__init__.py' else name.rsplit('.', 1)[0]
    found = set()
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.Import):
            found.update(alias.name for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            base = package.split('.')
            if node.level:
                base = base[:len(base) - node.level + 1]
                target = '.'.join(base + ([node.module] if node.module else []))
            else:
                target = node.module
            found.add(target)
            found.update(f'{target}.{alias.name}' for alias in node.names)
    modules = {module_name(source, root) for source in root.rglob('*.py')}
    return {target for target in found if target in modules}


def cycle(root):
    """A cycle between the floors of a package, as a list of floors, or None."""
    graph = {}
    for path in sorted(root.rglob('*.py')):
        source = floor(module_name(path, root))
        graph.setdefault(source, set()).update(floor(target) for target in imports(path, root)
                                               if floor(target) != source)
    state = {}

    def visit(node, trail):
        state[node] = 'open'
        for target in sorted(graph.get(node, ())):
            if state.get(target) == 'open':
                return trail[trail.index(target):] + [target] if target in trail else [node, target]
            if target not in state:
                found = visit(target, trail + [target])
                if found:
                    return found
        state[node] = 'done'
        return None

    for node in sorted(graph):
        if node not in state:
            found = visit(node, [node])
            if found:
                return found
    return None


def test_package_floors_have_no_cycle():
    found = cycle(PACKAGE)
    assert found is None, ' -> '.join(found)


def test_characterisation_reads_no_floor_above_it():
    above = {'sable.instance', 'sable.macro_models', 'sable.cli', 'sable.kit_bench', 'sable.block', 'sable.spare_bench'}
    for path in sorted((PACKAGE / 'characterize').glob('*.py')):
        reached = {floor(target) for target in imports(path, PACKAGE)}
        assert not reached & above, f'{path.name} imports {sorted(reached & above)}'


@pytest.mark.parametrize('importer', ['from ..instance import default_levels', 'from sable import instance'])
def test_planted_cycle_is_found(tmp_path, importer):
    root = tmp_path / 'sable'
    (root / 'characterize').mkdir(parents=True)
    (root / '__init__.py').write_text('')
    (root / 'characterize' / '__init__.py').write_text('')
    (root / 'characterize' / 'liberty.py').write_text('import re\n')
    (root / 'characterize' / 'macros.py').write_text(f'{importer}\n')
    (root / 'instance.py').write_text('from sable.characterize import liberty\n')
    assert cycle(root) == ['sable.characterize', 'sable.instance', 'sable.characterize']


def test_garbled_source_fails(tmp_path):
    root = tmp_path / 'sable'
    root.mkdir()
    (root / '__init__.py').write_text('')
    (root / 'broken.py').write_text('from . import (\n')
    with pytest.raises(SyntaxError):
        cycle(root)
