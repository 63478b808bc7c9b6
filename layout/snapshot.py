import pya

view = pya.LayoutView()
view.load_layout("build/layout/biquad.gds", "sg13g2")
view.max_hier()
view.zoom_fit()
view.save_image("doc/biquad_layout.png", 600, 600)
