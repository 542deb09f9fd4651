# hg_dice_1 on a compact placement

hg_dice_1.json holds the cell, width, start slots and flips of the placement that `python -m hullguard.layout hg_dice_1` wrote to build/place/hg_dice_1.json when this case was added: 36 sites, at most 5 nets across any cut. It was cut from that record by a short script and is not edited otherwise. The router test routes it again from this record, so a change of the placer does not hide a change of the router.
