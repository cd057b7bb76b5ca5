read_db $::env(RESULTS)/6_final.odb

gui::set_display_controls "Instances/Physical/Fill cell" visible false
gui::set_display_controls "Nets/Power" visible false
gui::set_display_controls "Nets/Ground" visible false
save_image -resolution 0.16 $::env(IMAGE)
