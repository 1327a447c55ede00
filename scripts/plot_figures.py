#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot_figures.py: datasheet curves from a sign-off run
# ---------------------------------------------------------------------------
import pathlib
import re
import sys

import matplotlib

matplotlib.use('Agg')
import matplotlib.pyplot as plt

RUN     = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else 'build/signoff/kistra/spec')
OUT     = pathlib.Path(sys.argv[2] if len(sys.argv) > 2 else 'doc/figures')
CORNERS = ['tt', 'ss_cold', 'ff_hot']
SOURCE  = 'signoff run signoff/kistra.toml, extracted core'


def read(path):
    if not path.is_file():
        sys.exit('plot_figures: %s is missing' % path)
    return path.read_text()


def finish(figure, axes, limits, title, name):
    for limit in limits:
        axes.axhline(limit, color='grey', linestyle='--')
    axes.set_title(title, fontsize=10)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.text(0.01, 0.01, SOURCE, fontsize=6)
    figure.tight_layout()
    figure.savefig(OUT / name)


# ---------------------------------------------------------------------------
# Trip point against code
# ---------------------------------------------------------------------------

def transfer():
    pattern = re.compile(r'^code\s+(\d+)\s+(rise|fall)\s+trip\s+\S+ mV\s+ideal\s+\S+ mV\s+error\s+(\S+) mV$')
    errors  = {'rise': {}, 'fall': {}}
    for line in read(RUN / 'transfer' / 'tt' / 'post.log').splitlines():
        match = pattern.match(line.strip())
        if match:
            errors[match.group(2)][int(match.group(1))] = float(match.group(3))
    for edge in errors:
        if sorted(errors[edge]) != list(range(16)):
            sys.exit('plot_figures: transfer log lacks codes for the %s edge' % edge)

    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for edge, marker in (('rise', 'o'), ('fall', 's')):
        codes = sorted(errors[edge])
        axes.plot(codes, [errors[edge][c] for c in codes], marker=marker, label='%s trip' % edge)
    axes.set_xlabel('code')
    axes.set_ylabel('trip point less ideal tap (mV)')
    finish(figure, axes, (-30, 30), 'Trip point error, tt, 1.0 V, 27 C', 'transfer_error.png')


# ---------------------------------------------------------------------------
# Hysteresis against common mode
# ---------------------------------------------------------------------------

def hysteresis():
    pattern = re.compile(r'^cm\s+(\S+) V\s+rise\s+(\S+) mV\s+fall\s+(\S+) mV$')
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        points = []
        for line in read(RUN / 'hyst' / corner / 'post.log').splitlines():
            match = pattern.match(line.strip())
            if match:
                points.append((float(match.group(1)), float(match.group(2)) - float(match.group(3))))
        if not points:
            sys.exit('plot_figures: no hysteresis points at %s' % corner)
        axes.plot([p[0] for p in points], [p[1] for p in points], marker='o', label=corner)
    axes.set_xlabel('common mode (V)')
    axes.set_ylabel('hysteresis (mV)')
    axes.set_ylim(0, 22)
    finish(figure, axes, (4, 20), 'Hysteresis over the input range', 'hysteresis.png')


OUT.mkdir(parents=True, exist_ok=True)
transfer()
hysteresis()
