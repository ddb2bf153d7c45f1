// Library header and kit reading

use characterise::config::Corner;
use characterise::kit::{KitCell, KitLibrary};
use characterise::flavour::Flavour;
use characterise::library::{driver_waveforms, header, waveform_names};
use characterise::stimulus::{EdgeShapes, Shape, SHARES};
use std::path::{Path, PathBuf};

fn case(name: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR")).join("../../tests/cases/characterise").join(name)
}

fn kit() -> KitLibrary {
    KitLibrary::load(&case("header.lib")).unwrap()
}

#[test]
fn header_takes_the_corner_supply() {
    let corner = Corner { name: "tt_025C_1v60".into(), vdd: 1.6, temp: 25.0 };
    let written = header(&kit().header, &corner).unwrap();
    assert_eq!(written.name(), "imdel_tt_025C_1v60");
    assert_eq!(written.simple("nom_voltage").unwrap().as_f64(), Some(1.6));
    assert_eq!(written.simple("default_operating_conditions").unwrap().text(), "tt_025C_1v60");
    let conditions = written.group("operating_conditions", "tt_025C_1v60").expect("renamed conditions");
    assert_eq!(conditions.simple("voltage").unwrap().as_f64(), Some(1.6));

    let maps: Vec<(String, f64)> = written
        .items
        .iter()
        .filter_map(|item| match item {
            liberty::Item::Complex { name, args } if name == "voltage_map" => Some((args[0].text().to_string(), args[1].as_f64().unwrap())),
            _ => None,
        })
        .collect();
    assert_eq!(maps, vec![("VGND".into(), 0.0), ("VPB".into(), 1.6), ("VPWR".into(), 1.6)]);
    assert!(written.groups("cell").next().is_none(), "cells are taken out of the header");
}

#[test]
fn thresholds_and_ramp_come_from_the_header() {
    let kit = kit();
    assert_eq!(kit.thresholds.slew_lower_rise, 20.0);
    assert!((kit.thresholds.ramp(0.06) - 0.1).abs() < 1e-12);
}

#[test]
fn cell_indices_are_read_and_values_are_not() {
    let kit = kit();
    let cell = KitCell::read(kit.cell("nokit__inv_1").unwrap()).unwrap();
    assert_eq!(cell.slews, vec![0.01, 0.1, 1.5]);
    assert_eq!(cell.loads, vec![0.0005, 0.01, 0.1]);
    assert_eq!(cell.inputs, vec!["A".to_string()]);
    assert_eq!(cell.function, "(!A)");
    assert!(kit.cell("nokit__inv_2").is_err());
}

#[test]
fn other_units_are_refused() {
    let text = std::fs::read_to_string(case("header.lib")).unwrap().replace("\"1ns\"", "\"1ps\"");
    let library = liberty::parse(&text, "ps.lib").unwrap();
    assert!(KitLibrary::from_group(library, Path::new("ps.lib")).is_err());
}

#[test]
fn two_operating_conditions_are_refused() {
    let text = std::fs::read_to_string(case("header.lib"))
        .unwrap()
        .replace("    lu_table_template (\"del_1_3_3\")", "    operating_conditions (\"other\") {\n        voltage : 1.0;\n    }\n    lu_table_template (\"del_1_3_3\")");
    let library = liberty::parse(&text, "two.lib").unwrap();
    let kit = KitLibrary::from_group(library, Path::new("two.lib")).unwrap();
    let corner = Corner { name: "tt_025C_1v80".into(), vdd: 1.8, temp: 25.0 };
    assert!(header(&kit.header, &corner).is_err());
}

#[test]
fn driver_waveforms_replace_the_kit_ramp() {
    let corner = Corner { name: "tt_025C_1v80".into(), vdd: 1.8, temp: 25.0 };
    let mut written = header(&kit().header, &corner).unwrap();
    let ramp: Vec<f64> = SHARES.iter().map(|share| (share - 0.2) / 0.6).collect();
    let tail: Vec<f64> = SHARES.iter().map(|share| if *share > 0.8 { 1.0 + (share - 0.8) / 0.15 * 0.5 } else { (share - 0.2) / 0.6 }).collect();
    let shapes = EdgeShapes { rise: Shape::new(ramp).unwrap(), fall: Shape::new(tail).unwrap() };
    driver_waveforms(&mut written, &shapes, None, &[0.01, 1.5], 1.0).unwrap();

    assert_eq!(written.simple("driver_model").unwrap().text(), "imdel");
    let waveforms: Vec<&liberty::Group> = written.groups("normalized_driver_waveform").collect();
    let names: Vec<&str> = waveforms.iter().map(|group| group.simple("driver_waveform_name").unwrap().text()).collect();
    assert_eq!(names, ["imdel_rise", "imdel_fall"], "the kit's ramp is not kept");

    // the rise shape is a ramp, 16.667 ps from rail to rail at 10 ps and 2.5 ns at 1.5 ns
    let rise = liberty::Table::from_group(waveforms[0]).unwrap();
    assert_eq!(rise.index_2.len(), 21);
    assert!((rise.values[0][20] - 0.01 / 0.6).abs() < 1e-9 && (rise.values[1][20] - 2.5).abs() < 1e-9);
    assert!((rise.values[1][10] - 1.25).abs() < 1e-9);
    // the fall shape's tail makes it 2 slews long
    let fall = liberty::Table::from_group(waveforms[1]).unwrap();
    assert!((fall.values[1][20] - 3.0).abs() < 1e-9, "{:?}", fall.values[1]);

    // the low flavour's own shapes follow the high flavour's, swapped here so that each is told apart
    let low = EdgeShapes { rise: shapes.fall.clone(), fall: shapes.rise.clone() };
    let mut both = header(&kit().header, &corner).unwrap();
    driver_waveforms(&mut both, &shapes, Some(&low), &[0.01, 1.5], 1.0).unwrap();
    let waveforms: Vec<&liberty::Group> = both.groups("normalized_driver_waveform").collect();
    let names: Vec<&str> = waveforms.iter().map(|group| group.simple("driver_waveform_name").unwrap().text()).collect();
    assert_eq!(names, ["imdel_rise", "imdel_fall", "imdel_lvt_rise", "imdel_lvt_fall"]);
    let low_rise = liberty::Table::from_group(waveforms[2]).unwrap();
    assert!((low_rise.values[1][20] - 3.0).abs() < 1e-9, "the low rise table is the low rise shape: {:?}", low_rise.values[1]);
    assert_eq!(waveform_names(Flavour::Low, true), ("imdel_lvt_rise", "imdel_lvt_fall"));
    assert_eq!(waveform_names(Flavour::Low, false), ("imdel_rise", "imdel_fall"));
    assert_eq!(waveform_names(Flavour::High, true), ("imdel_rise", "imdel_fall"));

    // a header with no driver waveform template is refused
    let mut bare = header(&kit().header, &corner).unwrap();
    bare.remove_groups(|group| group.kind == "lu_table_template" && group.name() == "driver_waveform_template");
    assert!(driver_waveforms(&mut bare, &shapes, None, &[0.01, 1.5], 1.0).is_err());
}
