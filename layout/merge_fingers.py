"""Merge the parallel fingers of each transistor in a flat extracted netlist.

Magic writes every finger of a drawn device as its own instance. Fingers that
share gate, bulk, length and both diffusion nets become one instance with the
summed width and diffusion, and ng set to their count. The kit's mismatch
scales with the total area (m*w*l), so the statistics do not change.
"""
import re
import sys

SCALE = {'': 1.0, 'a': 1e-18, 'f': 1e-15, 'p': 1e-12, 'n': 1e-9, 'u': 1e-6, 'm': 1e-3}
SUMMED = ('w', 'as', 'ad', 'ps', 'pd')
SWAPPED = {'as': 'ad', 'ad': 'as', 'ps': 'pd', 'pd': 'ps'}


def number(text):
    match = re.fullmatch(r'([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([afpnum]?)', text)
    if not match:
        raise ValueError(f'cannot read the value {text!r}')
    return float(match.group(1)) * SCALE[match.group(2)]


def parse_mos(line, models):
    fields = line.split()
    if len(fields) < 6 or fields[0][0] not in 'Xx' or fields[5] not in models:
        return None
    params = {}
    for token in fields[6:]:
        if '=' not in token:
            raise ValueError(f'unexpected token {token!r} in: {line}')
        key, value = token.split('=', 1)
        params[key.lower()] = value
    if 'm' in params or 'ng' in params:
        raise ValueError(f'already multiplied: {line}')
    return dict(name=fields[0], nodes=fields[1:5], model=fields[5], params=params)


def merge(lines, models):
    out, groups, first_line = [], {}, {}
    for line in lines:
        device = parse_mos(line, models)
        if device is None:
            out.append(line)
            continue
        drain, gate, source, bulk = device['nodes']
        key = (device['model'], gate, bulk, device['params']['l'], frozenset((drain, source)))
        if key not in groups:
            groups[key] = []
            first_line[key] = len(out)
            out.append(None)
        groups[key].append(device)

    for key, fingers in groups.items():
        head = fingers[0]
        drain = head['nodes'][0]
        totals = dict.fromkeys(SUMMED, 0.0)
        for finger in fingers:
            flipped = finger['nodes'][0] != drain
            for name in SUMMED:
                source_name = SWAPPED.get(name, name) if flipped else name
                totals[name] += number(finger['params'][source_name])
        params = dict(head['params'])
        for name in SUMMED:
            params[name] = f'{totals[name]:.6g}'
        params['ng'] = str(len(fingers))
        text = ' '.join([head['name'], *head['nodes'], head['model']] +
                        [f'{k}={v}' for k, v in params.items()])
        out[first_line[key]] = text
    return out


def main(argv):
    if len(argv) < 3:
        sys.exit('usage: merge_fingers.py IN OUT [MODEL ...]')
    models = set(argv[3:]) or {'sg13_lv_nmos', 'sg13_lv_pmos'}
    with open(argv[1]) as handle:
        lines = handle.read().split('\n')
    merged = merge(lines, models)
    with open(argv[2], 'w') as handle:
        handle.write('\n'.join(merged))
    before = sum(parse_mos(line, models) is not None for line in lines)
    print(f'{before} transistors merged into {before - len(lines) + len(merged)}')


if __name__ == '__main__':
    main(sys.argv)
