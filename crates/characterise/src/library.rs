// Library assembly

use crate::config::Corner;
use crate::deck::TableKind;
use crate::flavour::Flavour;
use crate::kit::KitCell;
use crate::run::CellTables;
use crate::stimulus::{EdgeShapes, Shape};
use crate::{Error, Result};
use liberty::{Group, Item, Table, Value};
use std::path::Path;

fn simple(name: &str, value: Value) -> Item {
    Item::Simple { name: name.to_string(), value }
}

fn group(kind: &str, args: Vec<Value>, items: Vec<Item>) -> Group {
    let mut group = Group::new(kind, args);
    group.items = items;
    group
}

/// The library name of a corner.
pub fn library_name(corner: &Corner) -> String {
    format!("imdel_{}", corner.name)
}

/// The kit's header with the corner's supply, temperature and name put in.
pub fn header(kit_header: &Group, corner: &Corner) -> Result<Group> {
    let mut header = kit_header.clone();
    header.args = vec![Value::quoted(&library_name(corner))];
    header.set_simple("nom_voltage", Value::number(corner.vdd));
    header.set_simple("nom_temperature", Value::number(corner.temp));
    header.set_simple("default_operating_conditions", Value::quoted(&corner.name));

    let mut conditions = 0;
    for item in header.items.iter_mut() {
        match item {
            Item::Group(group) if group.kind == "operating_conditions" => {
                group.args = vec![Value::quoted(&corner.name)];
                group.set_simple("voltage", Value::number(corner.vdd));
                group.set_simple("temperature", Value::number(corner.temp));
                conditions += 1;
            }
            Item::Complex { name, args } if name == "voltage_map" => {
                let level = args.get(1).and_then(Value::as_f64).ok_or_else(|| Error::Input("voltage_map without a level".into()))?;
                if level != 0.0 {
                    args[1] = Value::number(corner.vdd);
                }
            }
            _ => {}
        }
    }
    if conditions != 1 {
        return Err(Error::Input(format!("the kit header has {conditions} operating_conditions groups, not one")));
    }
    Ok(header)
}

/// Names of the shaped driver model and of its edges.
pub const DRIVER_MODEL: &str = "imdel";
pub const DRIVER_RISE: &str = "imdel_rise";
pub const DRIVER_FALL: &str = "imdel_fall";
pub const LOW_DRIVER_RISE: &str = "imdel_lvt_rise";
pub const LOW_DRIVER_FALL: &str = "imdel_lvt_fall";

/// The rise and fall waveform names on the pins of a cell of `flavour`.
pub fn waveform_names(flavour: Flavour, low_has_own: bool) -> (&'static str, &'static str) {
    match (flavour, low_has_own) {
        (Flavour::Low, true) => (LOW_DRIVER_RISE, LOW_DRIVER_FALL),
        _ => (DRIVER_RISE, DRIVER_FALL),
    }
}

/// Put the measured input shapes in the header in place of the kit's driver
/// waveforms, which no table here was made with: the high flavour's, and
/// the low flavour's own where it has them. Each shape is tabled at the
/// `slews` given; its times scale with the slew, so any slew between
/// interpolates exactly.
pub fn driver_waveforms(header: &mut Group, shapes: &EdgeShapes, low: Option<&EdgeShapes>, slews: &[f64], derate: f64) -> Result<()> {
    let template = header
        .groups("lu_table_template")
        .find(|group| {
            group.simple("variable_1").map(Value::text) == Some("input_net_transition")
                && group.simple("variable_2").map(Value::text) == Some("normalized_voltage")
        })
        .map(|group| group.name().to_string())
        .ok_or_else(|| Error::Input("the kit header has no driver waveform template (input_net_transition, normalized_voltage)".into()))?;
    if slews.is_empty() {
        return Err(Error::Input("no slews to table the driver waveforms at".into()));
    }

    let position = header
        .items
        .iter()
        .position(|item| matches!(item, Item::Group(g) if g.kind == "normalized_driver_waveform"))
        .unwrap_or(header.items.len());
    header.remove_groups(|group| group.kind == "normalized_driver_waveform");
    let table = |name: &str, shape: &Shape| -> Group {
        let points = shape.points();
        let values = slews
            .iter()
            .map(|slew| points.iter().map(|(share, _)| shape.time_at(*share, slew * derate)).collect())
            .collect();
        let table = Table { index_1: slews.to_vec(), index_2: points.iter().map(|(share, _)| *share).collect(), values };
        let mut group = table.to_group("normalized_driver_waveform", &template);
        group.items.insert(0, simple("driver_waveform_name", Value::quoted(name)));
        group
    };
    let mut tables = vec![table(DRIVER_RISE, &shapes.rise), table(DRIVER_FALL, &shapes.fall)];
    if let Some(low) = low {
        tables.push(table(LOW_DRIVER_RISE, &low.rise));
        tables.push(table(LOW_DRIVER_FALL, &low.fall));
    }
    for (offset, group) in tables.into_iter().enumerate() {
        header.items.insert(position + offset, Item::Group(group));
    }
    header.set_simple("driver_model", Value::quoted(DRIVER_MODEL));
    Ok(())
}

/// The delay template for a grid of this size, added to the header once.
fn template(header: &mut Group, slews: usize, loads: usize) -> String {
    let name = format!("imdel_del_{slews}_{loads}");
    let exists = header.groups("lu_table_template").any(|g| g.name() == name);
    if !exists {
        let placeholder = |count: usize| Value::quoted(&(1..=count).map(|i| i.to_string()).collect::<Vec<_>>().join(", "));
        let template = group(
            "lu_table_template",
            vec![Value::quoted(&name)],
            vec![
                simple("variable_1", Value::Bare("input_net_transition".into())),
                simple("variable_2", Value::Bare("total_output_net_capacitance".into())),
                Item::Complex { name: "index_1".into(), args: vec![placeholder(slews)] },
                Item::Complex { name: "index_2".into(), args: vec![placeholder(loads)] },
            ],
        );
        let position = header
            .items
            .iter()
            .position(|item| matches!(item, Item::Group(g) if g.kind == "lu_table_template"))
            .unwrap_or(header.items.len());
        header.items.insert(position, Item::Group(template));
    }
    name
}

/// Copy the kit pin's supply attributes, which are part of the cell's
/// structure rather than its timing.
fn supply_attributes(kit_pin: Option<&Group>) -> Vec<Item> {
    let mut items = Vec::new();
    if let Some(pin) = kit_pin {
        for name in ["power_down_function", "related_ground_pin", "related_power_pin"] {
            if let Some(value) = pin.simple(name) {
                items.push(simple(name, value.clone()));
            }
        }
    }
    items
}

/// One cell group from its measured tables.
pub fn cell_group(
    header: &mut Group,
    kit_group: &Group,
    kit: &KitCell,
    area: f64,
    tables: &CellTables,
    waveforms: (&str, &str),
) -> Result<Group> {
    let slews = &tables.index.slews;
    let loads = &tables.index.loads;
    let template = template(header, slews.len(), loads.len());
    let largest_slew = *slews.last().expect("index has points");
    let largest_load = *loads.last().expect("index has points");

    let mut items = vec![simple("area", Value::number(area))];
    if let Some(footprint) = &kit.footprint {
        items.push(simple("cell_footprint", Value::quoted(footprint)));
    }
    items.extend(kit.pg_pins.iter().cloned().map(Item::Group));

    for pin in &kit.inputs {
        let (rise, fall) = *tables
            .capacitance
            .get(pin)
            .ok_or_else(|| Error::Measure(format!("{}: no capacitance for pin {pin}", kit.name)))?;
        let mut pin_items = vec![
            simple("capacitance", Value::number(0.5 * (rise + fall))),
            simple("direction", Value::quoted("input")),
            simple("driver_waveform_fall", Value::quoted(waveforms.1)),
            simple("driver_waveform_rise", Value::quoted(waveforms.0)),
            simple("fall_capacitance", Value::number(fall)),
            simple("max_transition", Value::number(largest_slew)),
        ];
        pin_items.extend(supply_attributes(kit_group.group("pin", pin)));
        pin_items.push(simple("rise_capacitance", Value::number(rise)));
        items.push(Item::Group(group("pin", vec![Value::quoted(pin)], pin_items)));
    }

    let mut output = vec![
        simple("direction", Value::quoted("output")),
        simple("function", Value::quoted(&kit.function)),
        simple("max_capacitance", Value::number(largest_load)),
    ];
    output.extend(supply_attributes(kit_group.group("pin", &kit.output)));
    for pin in &kit.inputs {
        let arc = tables.arcs.get(pin).ok_or_else(|| Error::Measure(format!("{}: no arc from {pin}", kit.name)))?;
        let mut timing = Vec::new();
        for kind in TableKind::ALL {
            let table = Table { index_1: slews.clone(), index_2: loads.clone(), values: arc[&kind].clone() };
            timing.push(Item::Group(table.to_group(kind.liberty(), &template)));
            if kind == TableKind::FallTransition {
                timing.push(simple("related_pin", Value::quoted(pin)));
            }
        }
        timing.push(simple("timing_sense", Value::quoted("negative_unate")));
        timing.push(simple("timing_type", Value::quoted("combinational")));
        output.push(Item::Group(group("timing", vec![], timing)));
    }
    items.push(Item::Group(group("pin", vec![Value::quoted(&kit.output)], output)));
    Ok(group("cell", vec![Value::quoted(&kit.name)], items))
}

/// Write each cell as a file of its own under `cell_folder`, read the files
/// back and merge them under the header into the library at `path`.
pub fn assemble(path: &Path, cell_folder: &Path, header: &Group, cells: &[Group], generator: &str) -> Result<()> {
    std::fs::create_dir_all(cell_folder).map_err(|error| Error::file(cell_folder, error))?;
    let mut sources = Vec::new();
    for cell in cells {
        let mut file = Group::new("library", header.args.clone());
        file.push(Item::Group(cell.clone()));
        let cell_path = cell_folder.join(format!("{}.lib", cell.name()));
        liberty::write_file(&cell_path, "", &file).map_err(|error| Error::Input(error.to_string()))?;
        let source = liberty::read_source(&cell_path).map_err(|error| Error::Input(error.to_string()))?;
        sources.push((cell_path.display().to_string(), source.library));
    }
    let library = liberty::merge(header, &sources).map_err(|error| Error::Input(error.to_string()))?;
    write_library(path, &library, generator)
}

/// Write the library text, named by the generator in its first line.
pub fn write_library(path: &Path, library: &Group, generator: &str) -> Result<()> {
    if let Some(folder) = path.parent() {
        std::fs::create_dir_all(folder).map_err(|error| Error::file(folder, error))?;
    }
    let preamble = format!("/* Generated by {generator}; every table is from IMDEL's own ngspice runs. */");
    liberty::write_file(path, &preamble, library).map_err(|error| Error::Input(error.to_string()))
}
