# GDS writer

import struct

from sable.geometry import Array, check_cuts, mask_shapes
from sable.layers import BOUNDARY, LABEL_LAYERS

# Record types and their data types
HEADER, BGNLIB, LIBNAME, UNITS, ENDLIB = 0x0002, 0x0102, 0x0206, 0x0305, 0x0400
BGNSTR, STRNAME, ENDSTR = 0x0502, 0x0606, 0x0700
BOUNDARY_RECORD, SREF, TEXT, LAYER, DATATYPE = 0x0800, 0x0A00, 0x0C00, 0x0D02, 0x0E02
XY, ENDEL, SNAME, TEXTTYPE, STRING, STRANS = 0x1003, 0x1100, 0x1206, 0x1602, 0x1906, 0x1A01
ANGLE = 0x1C05
AREF, COLROW = 0x0B00, 0x1302


def real8(value):
    """GDSII eight-byte real: sign, excess-64 base-16 exponent, 56-bit mantissa."""
    if value == 0:
        return bytes(8)
    sign = 0x80 if value < 0 else 0
    value = abs(value)
    exponent = 64
    while value >= 1:
        value /= 16
        exponent += 1
    while value < 1 / 16:
        value *= 16
        exponent -= 1
    mantissa = int(round(value * (1 << 56)))
    if mantissa >= 1 << 56:
        mantissa >>= 4
        exponent += 1
    return bytes([sign | exponent]) + mantissa.to_bytes(7, 'big')


def record(kind, payload=b''):
    if len(payload) % 2:
        payload += b'\0'
    return struct.pack('>HH', len(payload) + 4, kind) + payload


def shorts(*values):
    return struct.pack(f'>{len(values)}h', *values)


def ints(*values):
    return struct.pack(f'>{len(values)}i', *values)


def ascii_bytes(text):
    return text.encode('ascii')


def box_element(gds_layer, box):
    number, datatype = gds_layer
    points = [box.x1, box.y1, box.x2, box.y1, box.x2, box.y2, box.x1, box.y2, box.x1, box.y1]
    return (record(BOUNDARY_RECORD) + record(LAYER, shorts(number)) + record(DATATYPE, shorts(datatype))
            + record(XY, ints(*points)) + record(ENDEL))


def text_element(gds_layer, text, x, y):
    number, texttype = gds_layer
    return (record(TEXT) + record(LAYER, shorts(number)) + record(TEXTTYPE, shorts(texttype))
            + record(XY, ints(x, y)) + record(STRING, ascii_bytes(text)) + record(ENDEL))


def reference_element(instance):
    transform = instance.transform
    flags, angle = {'R0': (0, 0), 'MX': (0x8000, 0), 'MY': (0x8000, 180), 'R180': (0, 180)}[transform.orientation]
    array = isinstance(instance, Array)
    data = record(AREF if array else SREF) + record(SNAME, ascii_bytes(instance.cell.name))
    if flags or angle:
        data += record(STRANS, struct.pack('>H', flags))
        if angle:
            data += record(ANGLE, real8(angle))
    if not array:
        return data + record(XY, ints(transform.dx, transform.dy)) + record(ENDEL)
    x, y = transform.dx, transform.dy
    data += record(COLROW, shorts(instance.columns, instance.rows))
    points = (x, y, x + instance.columns * instance.pitch_x, y, x, y + instance.rows * instance.pitch_y)
    return data + record(XY, ints(*points)) + record(ENDEL)


def structure(cell):
    data = record(BGNSTR, shorts(*[0] * 12)) + record(STRNAME, ascii_bytes(cell.name))

    # write outline, shapes and cuts
    data += box_element(BOUNDARY, cell.bbox)
    for gds_layer, box in mask_shapes(cell):
        data += box_element(gds_layer, box)

    # write port labels as Magic does
    for label in cell.labels:
        text_layer, pin_layer = LABEL_LAYERS[label.layer]
        x, y = label.centre
        data += box_element(pin_layer, label.box)
        data += text_element(text_layer, label.text, x, y)

    for instance in cell.instances:
        data += reference_element(instance)
    return data + record(ENDSTR)


def write(cell, path):
    check_cuts(cell)
    data = record(HEADER, shorts(600)) + record(BGNLIB, shorts(*[0] * 12))
    data += record(LIBNAME, ascii_bytes(cell.name))
    data += record(UNITS, real8(1e-3) + real8(1e-9))
    for sub in cell.subcells():
        data += structure(sub)
    data += structure(cell) + record(ENDLIB)
    with open(path, 'wb') as handle:
        handle.write(data)
