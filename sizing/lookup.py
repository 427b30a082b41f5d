"""Interpolated reads of the gm/ID and inverter tables in build/tables."""

import csv

import numpy as np

import kit


def load(device, corner):
    path = kit.BUILD / f"gmid_{device}_{corner}.csv"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: run make tables")
    with path.open() as handle:
        rows = list(csv.DictReader(handle))
    return {key: np.array([float(row[key]) for row in rows]) for key in rows[0]}


def curve(device, corner, length, vds):
    """Columns of one (L, VDS) slice, ordered by VGS."""
    table = load(device, corner)
    pick = (np.isclose(table["l_um"], length)) & (np.isclose(table["vds"], vds))
    if not pick.any():
        raise KeyError(f"no slice L={length} VDS={vds} in the {device} table at {corner}")
    order = np.argsort(table["vgs"][pick])
    return {key: values[pick][order] for key, values in table.items()}


def at_gm_id(device, corner, length, vds, gm_id, key):
    """A column at a target gm/ID, on the strong-inversion side of the slice."""
    slice_ = curve(device, corner, length, vds)
    order = np.argsort(slice_["gm_id"])
    return float(np.interp(gm_id, slice_["gm_id"][order], slice_[key][order]))


def at_vgs(device, corner, length, vds, vgs, key):
    slice_ = curve(device, corner, length, vds)
    return float(np.interp(vgs, slice_["vgs"], slice_[key]))


def width_for(device, corner, length, vds, vgs, current):
    """Width in um that carries the current at the given |VGS| and |VDS|."""
    return current / at_vgs(device, corner, length, vds, vgs, "id_per_um")


def inverter(corner):
    path = kit.BUILD / f"delay_{corner}.csv"
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing: run make tables")
    with path.open() as handle:
        return [{key: float(value) for key, value in row.items()} for row in csv.DictReader(handle)]
