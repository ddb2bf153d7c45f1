// Low-flavour derivation on the kit's own netlists and model bins

use characterise::flavour::Flavour;
use characterise::run::Project;
use std::path::Path;

#[test]
fn kit_inverter_takes_the_low_models_and_the_first_p_bin_length() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("../..");
    let project = Project::load(&root.join("imdel.toml")).unwrap();

    // every p bin of the low-threshold model starts at 0.35 um, no n bin above 0.15 um
    let p_bins = project.bins.bins("sky130_fd_pr__pfet_01v8_lvt").unwrap();
    let shortest = p_bins.iter().map(|bin| bin.lmin).fold(f64::INFINITY, f64::min);
    assert!((shortest - 0.35e-6).abs() < 1e-15, "shortest p bin {shortest}");
    let n_bins = project.bins.bins("sky130_fd_pr__nfet_01v8_lvt").unwrap();
    assert!(n_bins.iter().any(|bin| bin.covers(0.65e-6, 0.15e-6)));
    assert_eq!(project.bins.scale, 1e-6);

    let cell = project.cell("imdel_lvt__inv_1").unwrap();
    assert_eq!(cell.flavour, Flavour::Low);
    assert_eq!(cell.source, "sky130_fd_sc_hd__inv_1");
    assert_eq!(cell.subcircuit.ports, ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]);
    assert!(cell.subcircuit.text.contains("X0 VGND A Y VNB sky130_fd_pr__nfet_01v8_lvt w=650000u l=150000u\n"), "{}", cell.subcircuit.text);
    assert!(cell.subcircuit.text.contains("X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_lvt w=1e+06u l=350000u\n"), "{}", cell.subcircuit.text);
    assert_eq!(cell.resizes.len(), 1);
    let resize = &cell.resizes[0];
    assert_eq!((resize.old_width, resize.old_length, resize.new_width, resize.new_length), (1.0, 0.15, 1.0, 0.35));
    assert!(resize.bin.covers(1e-6, 0.35e-6));
    assert_eq!(cell.area, project.cell("sky130_fd_sc_hd__inv_1").unwrap().area, "the kit's LEF size serves both flavours");

    // the high flavour is the kit's text, unchanged
    let high = project.cell("sky130_fd_sc_hd__nand2_8").unwrap();
    assert!(high.resizes.is_empty() && high.subcircuit.text.contains("sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u"));
    let low = project.cell("imdel_lvt__nand2_8").unwrap();
    assert_eq!(low.resizes.len(), 16, "every p-device of nand2_8 is resized");
    assert_eq!(low.subcircuit.text.matches("_lvt ").count(), 32);
}

#[test]
fn a_low_cell_without_a_kit_source_fails() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("../..");
    let project = Project::load(&root.join("imdel.toml")).unwrap();
    let error = project.cell("imdel_lvt__nokit_1").err().expect("no kit cell ends in nokit_1").to_string();
    assert!(error.contains("nokit_1"), "{error}");
}
