#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_figures.py: datasheet curves from sign-off runs and model records
# ---------------------------------------------------------------------------
import argparse
import math
import pathlib
import re
import sys

import matplotlib

matplotlib.use('Agg')
import matplotlib.pyplot as plt
from matplotlib.lines import Line2D
from matplotlib.ticker import FormatStrFormatter

SPEC     = pathlib.Path('build/signoff/kistra/spec')
CORNERS  = ['tt', 'ss_cold', 'ff_hot']
COLOURS  = {'tt': 'tab:blue', 'ss_cold': 'tab:orange', 'ff_hot': 'tab:red'}
SEGMENTS = 48
HELD_OUT = 8
IIN_TEMP = 70
WORDS    = {'edge', 'state', 'sweep', 'step', 'start'}
SIZE     = (8, 5)
DPI      = 100

HIGH_SHARE    = 0.8
LOW_SHARE     = 0.2
RATE_SHIFT_MV = 0.2
MARK          = 1e3
FINISH        = re.compile(r'^\S+:\d+: \$finish called at \d+ \(\S+\)$')


class LogError(Exception):
    pass


# ---------------------------------------------------------------------------
# Result lines
# ---------------------------------------------------------------------------

def read(path):
    if not path.is_file():
        raise LogError('%s is missing' % path)
    return path.read_text()


def records(path, keyword, strict=False):
    found = []
    for number, line in enumerate(read(path).splitlines(), 1):
        line = line.strip()
        tokens = line.split()
        if not tokens or tokens[0] != keyword:
            if strict and line and not FINISH.match(line) and tokens[0] not in ('wake', 'trip', 'static', 'delay', 'bound'):
                raise LogError('%s line %d: unparsed line %r' % (path, number, line))
            continue
        record = {'line': number}
        for token in tokens[1:]:
            match = re.match(r'^([a-z_]+)=(.+)$', token)
            if not match:
                raise LogError('%s line %d: garbled field %r' % (path, number, token))
            key, value = match.groups()
            if key not in WORDS:
                try:
                    value = float(value)
                except ValueError:
                    value = math.nan
                if not math.isfinite(value):
                    raise LogError('%s line %d: %r is not a number' % (path, number, key))
            record[key] = value
        found.append(record)
    if not found:
        raise LogError("%s holds no '%s' line" % (path, keyword))
    return found


def field(path, record, key):
    if key not in record:
        raise LogError("%s line %d: no field '%s'" % (path, record['line'], key))
    return record[key]


def measured(path, record, key):
    value = field(path, record, key)
    if abs(value) > MARK:
        raise LogError('%s line %d: %s was never measured (mark %g)' % (path, record['line'], key, value))
    return value


# The benches mark a level that no measure found with 1e9, which must not
# read as a high level.
def level(path, record, key):
    value = measured(path, record, key)
    vdd = field(path, record, 'vdd')
    if value >= HIGH_SHARE * vdd:
        return 1
    if value <= LOW_SHARE * vdd:
        return 0
    return None


def opposite_before(path, record, key):
    wanted = 0 if field(path, record, 'edge') == 'rise' else 1
    if level(path, record, key) != wanted:
        raise LogError('%s line %d: the output was not at the opposite level before the input moved'
                       % (path, record['line']))


# Rise and fall by a key, each from the opposite level
def edge_pairs(path, found, key):
    pairs = {}
    for record in found:
        edge = field(path, record, 'edge')
        if edge not in ('rise', 'fall'):
            raise LogError("%s line %d: edge '%s' is neither rise nor fall" % (path, record['line'], edge))
        opposite_before(path, record, 'before')
        group = field(path, record, key)
        if edge in pairs.setdefault(group, {}):
            raise LogError('%s: %s %g %s is reported twice' % (path, key, group, edge))
        pairs[group][edge] = record
    for group, edges in pairs.items():
        if set(edges) != {'rise', 'fall'}:
            raise LogError('%s: %s %g has no pair of edges' % (path, key, group))
    return pairs


# Static trip points, half-rate proof
def static_trips(path, key):
    pairs = edge_pairs(path, records(path, 'trip'), key)
    trips = {}
    for group, edges in pairs.items():
        for edge, record in edges.items():
            opposite_before(path, record, 'before_half')
            full = measured(path, record, 'value')
            half = measured(path, record, 'value_half')
            if 1e3 * abs(half - full) > RATE_SHIFT_MV:
                raise LogError('%s line %d: the trip point moved %.3f mV when the rate was halved'
                               % (path, record['line'], 1e3 * abs(half - full)))
            trips.setdefault(group, {})[edge] = (half, field(path, record, 'vdd'))
    return trips


# Near steps only, from 30 mV beyond the other trip point
def delays(path, strict=False):
    found = []
    for record in records(path, 'delay', strict):
        start = field(path, record, 'start')
        if start not in ('near', 'far'):
            raise LogError("%s line %d: start '%s' is neither near nor far" % (path, record['line'], start))
        if start == 'near':
            found.append(record)
    if not found:
        raise LogError('%s holds no near delay step' % path)
    pairs = edge_pairs(path, found, 'overdrive')
    result = {}
    for overdrive, edges in pairs.items():
        for edge, record in edges.items():
            value = measured(path, record, 'value')
            if value <= 0:
                raise LogError('%s line %d: the output crossed before the input edge' % (path, record['line']))
            result.setdefault(edge, {})[overdrive] = value
    return result


def parameters(path):
    values = {}
    for number, line in enumerate(read(path).splitlines(), 1):
        if not line.strip():
            continue
        match = re.match(r'^\s*([A-Z_]+)\s+(\S+)\s+(\S+)\s*$', line)
        if not match:
            raise LogError('%s line %d: unparsed line %r' % (path, number, line))
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise LogError('%s line %d: %s is not a number' % (path, number, match.group(1)))
    return values


def parameter(path, values, name):
    if name not in values:
        raise LogError('%s: no %s' % (path, name))
    return values[name]


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

# signoff command of a run folder
def run_name(path, bench):
    parts = path.resolve().parts
    if 'kistra.sim.%s' % bench in parts:
        return 'signoff sim signoff/kistra.toml %s' % bench
    if 'kistra' in parts:
        return 'signoff run signoff/kistra.toml'
    return str(path)


# The model's static trip points, which its search only cross-checks
def records_trips(path):
    found = records(path, 'static', strict=True)
    trips = {}
    for record in found:
        code = int(field(path, record, 'code'))
        edge = field(path, record, 'edge')
        vdd = field(path, record, 'vdd')
        ideal = vdd * (code + 1) / SEGMENTS
        if edge in trips.setdefault(code, {}):
            raise LogError('%s: code %d %s is reported twice' % (path, code, edge))
        trips[code][edge] = 1e3 * (measured(path, record, 'value') - ideal)
    if sorted(trips) != list(range(16)) or any(set(e) != {'rise', 'fall'} for e in trips.values()):
        raise LogError('%s: the records do not hold both edges of codes 0 to 15' % path)
    return trips


def trip_supply(path):
    supplies = {field(path, r, 'vdd') for r in records(path, 'trip')}
    if len(supplies) != 1:
        raise LogError('%s: the trip lines give the supplies %s' % (path, sorted(supplies)))
    return supplies.pop()


# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

def finish(figure, axes, title, note, name, output, handles=None):
    axes.set_title(title, fontsize=11)
    axes.legend(handles=handles, fontsize=8, ncol=2)
    axes.grid(alpha=0.3)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.text(0.01, 0.01, note, fontsize=6)
    figure.savefig(output / name)
    plt.close(figure)


def corner_handles(extra):
    handles = [Line2D([], [], color=COLOURS[c], linewidth=6, label=c) for c in CORNERS]
    return handles + extra


TRANSISTOR_RISE = dict(marker='o', linestyle='none', color='black', label='transistors, rise')
TRANSISTOR_FALL = dict(marker='o', linestyle='none', color='black', markerfacecolor='none',
                       label='transistors, fall')
MODEL_RISE      = dict(linestyle='-', color='black', label='model, rise')
MODEL_FALL      = dict(linestyle='--', color='black', label='model, fall')


def style_handles():
    return [Line2D([], [], **TRANSISTOR_RISE), Line2D([], [], **TRANSISTOR_FALL),
            Line2D([], [], **MODEL_RISE), Line2D([], [], **MODEL_FALL)]


def points(axes, xs, ys, corner, rising):
    style = TRANSISTOR_RISE if rising else TRANSISTOR_FALL
    style = dict(style, color=COLOURS[corner], label=None)
    if not rising:
        style['markeredgecolor'] = COLOURS[corner]
    axes.plot(xs, ys, **style)


def lines(axes, xs, ys, corner, rising):
    style = dict(MODEL_RISE if rising else MODEL_FALL, color=COLOURS[corner], label=None)
    axes.plot(xs, ys, **style)


# ---------------------------------------------------------------------------
# Trip point error against code
# ---------------------------------------------------------------------------

def trip_error(arguments):
    path = arguments.transfer / 'tt' / 'run.log'
    trips = {int(code): edges for code, edges in static_trips(path, 'code').items()}
    codes = sorted(trips)
    if codes != list(range(16)):
        raise LogError('%s: codes reported are %s, not 0 to 15' % (path, codes))

    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for edge in ('rise', 'fall'):
        errors = []
        for code in codes:
            value, vdd = trips[code][edge]
            errors.append(1e3 * (value - vdd * (code + 1) / SEGMENTS))
        points(axes, codes, errors, 'tt', edge == 'rise')
    for corner in CORNERS:
        model = records_trips(arguments.records / ('%s.log' % corner))
        for edge in ('rise', 'fall'):
            lines(axes, codes, [model[c][edge] for c in codes], corner, edge == 'rise')
    axes.axhline(0, color='grey', linewidth=0.8)
    axes.set_xlabel('code')
    axes.set_ylabel('trip point less ideal tap (mV)')
    axes.set_xticks(codes)
    note = ('Transistors at tt from %s, whole IP, extracted core. Model from make records on the fits of %s.'
            % (run_name(arguments.transfer, 'transfer'), run_name(arguments.model, 'model')))
    finish(figure, axes, 'Trip point error against code', note, 'trip_point_error.png', arguments.output,
           corner_handles(style_handles()))


# ---------------------------------------------------------------------------
# Hysteresis against common mode
# ---------------------------------------------------------------------------

def hysteresis(arguments):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner in CORNERS:
        folder = arguments.model / corner
        trips = static_trips(folder / 'core.log', 'cm')
        modes = sorted(trips)
        axes.plot(modes, [1e3 * (trips[m]['rise'][0] - trips[m]['fall'][0]) for m in modes],
                  marker='o', linestyle='none', color=COLOURS[corner])
        path = folder / 'model_parameters.txt'
        values = parameters(path)
        constant = parameter(path, values, 'HYSTERESIS_V')
        slope = parameter(path, values, 'HYSTERESIS_SLOPE')
        curve = parameter(path, values, 'HYSTERESIS_CURVE')
        span = [max(modes) * i / 50 for i in range(51)]
        axes.plot(span, [1e3 * (constant + slope * x + curve * x * x) for x in span],
                  color=COLOURS[corner])
    axes.set_xlabel('common mode (V)')
    axes.set_ylabel('hysteresis (mV)')
    axes.set_ylim(0, 22)
    for limit in (4, 20):
        axes.axhline(limit, color='grey', linestyle=':', linewidth=1)
    handles = [Line2D([], [], marker='o', linestyle='none', color='black', label='core, transistors'),
               Line2D([], [], color='black', label='model, quadratic'),
               Line2D([], [], color='grey', linestyle=':', label='limits')]
    note = ("Core from the core runs of %s, extracted core, and the model's quadratic fitted there."
            % run_name(arguments.model, 'model'))
    finish(figure, axes, 'Hysteresis against common mode', note, 'hysteresis_common_mode.png',
           arguments.output, corner_handles(handles))


# ---------------------------------------------------------------------------
# Delay against overdrive
# ---------------------------------------------------------------------------

def delay(arguments):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner in CORNERS:
        core = delays(arguments.model / corner / 'core.log')
        model = delays(arguments.records / ('%s.log' % corner), strict=True)
        for edge in ('rise', 'fall'):
            drives = sorted(core[edge])
            points(axes, [1e3 * d for d in drives], [1e6 * core[edge][d] for d in drives],
                   corner, edge == 'rise')
            drives = sorted(model[edge])
            lines(axes, [1e3 * d for d in drives], [1e6 * model[edge][d] for d in drives],
                  corner, edge == 'rise')
    axes.set_xscale('log')
    axes.set_xticks([2, 5, 10, 20, 50, 100])
    axes.set_xlabel('overdrive beyond the static trip point (mV)')
    axes.set_ylabel('delay (us)')
    axes.set_ylim(bottom=0)
    axes.xaxis.set_major_formatter(FormatStrFormatter('%g'))
    note = ('Core at the code %d tap from the core runs of %s, extracted core. Model from make records on those fits.'
            % (HELD_OUT, run_name(arguments.model, 'model')))
    handles = style_handles()
    handles[0].set_label('core, rise')
    handles[1].set_label('core, fall')
    finish(figure, axes, 'Delay against overdrive, 1 us input edges', note, 'delay_overdrive.png',
           arguments.output, corner_handles(handles))


# ---------------------------------------------------------------------------
# Input current against common mode
# ---------------------------------------------------------------------------

# The bench's last step puts one input at each end of the range, so it is
# drawn apart from the common modes, at the middle of the range it reports.
def input_current(arguments):
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI)
    for corner in CORNERS:
        path = arguments.iin / ('%s_temp_%d' % (corner, IIN_TEMP)) / 'run.log'
        steps = []
        for record in records(path, 'current'):
            if level(path, record, 'out') != int(field(path, record, 'expect')):
                raise LogError('%s line %d: the output did not reach the state, so its current was not measured'
                               % (path, record['line']))
            if not steps or steps[-1][0] != record['cm'] or len(steps[-1][1]) == 2:
                steps.append((field(path, record, 'cm'), []))
            steps[-1][1].append(record)
        if any(len(states) != 2 for _, states in steps) or len(steps) < 3:
            raise LogError('%s: the steps do not each hold two decided states' % path)
        for name, marker in (('inp', 'o'), ('inn', 's')):
            worst = [(cm, max(1e9 * abs(measured(path, r, name)) for r in states)) for cm, states in steps]
            axes.plot([w[0] for w in worst[:-1]], [w[1] for w in worst[:-1]], marker=marker,
                      color=COLOURS[corner], markerfacecolor='none' if name == 'inn' else COLOURS[corner])
            axes.plot([worst[-1][0]], [worst[-1][1]], marker='x' if name == 'inp' else '+',
                      markersize=9, linestyle='none', color=COLOURS[corner])
    path = arguments.model / 'ff_hot' / 'model_parameters.txt'
    values = parameters(path)
    current = abs(parameter(path, values, 'INPUT_CURRENT_A'))
    vdd = trip_supply(arguments.model / 'ff_hot' / 'core.log')
    axes.plot([vdd * (HELD_OUT + 1) / SEGMENTS], [1e9 * current], marker='*', markersize=14,
              linestyle='none', color='black')
    axes.set_yscale('log')
    low, high = axes.get_ylim()
    axes.set_ylim(low, high * 8)
    axes.set_xlabel('common mode (V)')
    axes.set_ylabel('input current, larger state (nA)')
    handles = [Line2D([], [], marker='o', color='black', label='inp'),
               Line2D([], [], marker='s', color='black', markerfacecolor='none', label='inn'),
               Line2D([], [], marker='x', linestyle='none', color='black', label='inp, inputs at both ends'),
               Line2D([], [], marker='+', linestyle='none', color='black', label='inn, inputs at both ends'),
               Line2D([], [], marker='*', markersize=12, linestyle='none', color='black',
                      label="model's one figure, INPUT_CURRENT_A, ff_hot")]
    note = ("Transistors at %d C from %s, extracted core. Model at ff_hot, 70 C, the code %d tap, from %s."
            % (IIN_TEMP, run_name(arguments.iin, 'iin'), HELD_OUT, run_name(arguments.model, 'model')))
    finish(figure, axes, 'Input current against common mode, %d C' % IIN_TEMP, note, 'input_current.png',
           arguments.output, corner_handles(handles))


# ---------------------------------------------------------------------------
# Entry
# ---------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description='Datasheet curves of KISTRA')
    parser.add_argument('--transfer', type=pathlib.Path, default=SPEC / 'transfer')
    parser.add_argument('--iin', type=pathlib.Path, default=SPEC / 'iin')
    parser.add_argument('--model', type=pathlib.Path, default=SPEC / 'model')
    parser.add_argument('--records', type=pathlib.Path, default=pathlib.Path('build/records'))
    parser.add_argument('--output', type=pathlib.Path, default=pathlib.Path('doc/figures'))
    arguments = parser.parse_args()
    arguments.output.mkdir(parents=True, exist_ok=True)
    try:
        trip_error(arguments)
        hysteresis(arguments)
        delay(arguments)
        input_current(arguments)
    except LogError as error:
        sys.exit('plot_figures: %s' % error)


if __name__ == '__main__':
    main()
