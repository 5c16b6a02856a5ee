import json
import os

import pya

folder = os.environ["PCELL_FOLDER"]
with open(os.path.join(folder, "request.json")) as handle:
    requests = json.load(handle)

options = pya.SaveLayoutOptions()
options.write_context_info = False

# one layout per variant, generated in turn, since the kit's pcells misbehave when run side by side
for request in requests:
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    variant = layout.create_cell(request["pcell"], "SG13_dev", request["params"])
    if variant is None:
        raise SystemExit(f"SG13_dev has no pcell {request['pcell']}")
    static = layout.convert_cell_to_static(variant.cell_index())
    layout.cell(static).name = request["name"]
    layout.delete_cell(variant.cell_index())
    layout.cell(static).write(os.path.join(folder, request["name"] + ".gds"), options)
    print("pcell", request["name"])
