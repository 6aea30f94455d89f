import argparse
import struct
import zlib

import klayout.db as db
import klayout.lay as lay

LAYERS = [
    ((1, 0), "#3cb371", "Activ"),
    ((31, 0), "#808080", "NWell"),
    ((5, 0), "#d62728", "GatPoly"),
    ((128, 0), "#ff7f0e", "PolyRes"),
    ((8, 0), "#1f77b4", "Metal1"),
    ((10, 0), "#9467bd", "Metal2"),
    ((30, 0), "#17becf", "Metal3"),
    ((50, 0), "#bcbd22", "Metal4"),
    ((67, 0), "#8c564b", "Metal5"),
    ((36, 0), "#e377c2", "MIM"),
    ((126, 0), "#7f7f7f", "TopMetal1"),
]


def tag_png(path, text):
    with open(path, "rb") as stream:
        data = stream.read()
    body = b"Comment\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xFFFFFFFF)
    # after the 8-byte signature and the 25-byte IHDR chunk
    with open(path, "wb") as stream:
        stream.write(data[:33] + chunk + data[33:])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200)
    parser.add_argument("--box", type=float, nargs=4, metavar=("X0", "Y0", "X1", "Y1"))
    parser.add_argument("--note", help="text stored in the PNG")
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    layout = view.cellview(index).layout()
    for (layer, datatype), color, name in LAYERS:
        if layout.find_layer(layer, datatype) is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = int(color[1:], 16)
        props.frame_color = int(color[1:], 16)
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    if args.box:
        box = db.DBox(*args.box)
    else:
        box = layout.top_cell().dbbox()
    view.zoom_box(box)
    height = int(args.width * box.height() / box.width())
    view.save_image_with_options(args.png, args.width, height, 0, 0, 0, box, False)
    if args.note:
        tag_png(args.png, args.note)
    print(f"{args.png}: {args.width} x {height} pixels")


if __name__ == "__main__":
    main()
