# ----------------------------------------------------------------------------
# budgets.py
# Width budget of each library cell in sites
# ----------------------------------------------------------------------------

# From the specification's area limits on the bounding box, (W + 0.48) x 4.39 um.

BUDGETS = {
    "tspc_dff_1":     14,
    "tspc_div2_1":    14,
    "tspc_nanddff_1": 16,
    "tspc_nordff_1":  16,
    "tspc_div2_2":    16,
    "tspc_dffr_1":    17,
    "presc23_1":      29,
    "tinv_1":          7,
    "tgxor2_1":       10,
}
