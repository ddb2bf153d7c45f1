// Driver-waveform decks

use characterise::run::Project;
use characterise::flavour::Flavour;
use characterise::waveform::{decks, OutputEdge};
use std::path::Path;

#[test]
fn decks_carry_loads_in_farads_and_a_pre_driver_of_the_drive() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("../..");
    let project = Project::load(&root.join("imdel.toml")).unwrap();
    let settings = &project.config.waveform;
    let decks = decks(&project, settings, Flavour::High).unwrap();
    let per_supply = project.config.cells.high.len() * settings.receivers.len();
    assert_eq!(decks.len(), settings.supplies.len() * per_supply);

    // nand2_8 driving nor2_1 at the first supply
    let deck = decks
        .iter()
        .find(|deck| deck.cell.ends_with("nand2_8") && deck.receiver.ends_with("nor2_1"))
        .expect("a nand2_8 deck with a nor2_1 receiver");
    let text = &deck.job.deck;
    assert!(text.contains("xpre in vgnd vgnd vpwr vpwr a sky130_fd_sc_hd__inv_8"), "the x8 driver gets the x8 pre-driver");
    assert!(text.contains("xdrv a vpwr vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__nand2_8"), "B of the NAND2 sits at the supply");
    assert!(text.contains("xrcv y vgnd vgnd vgnd vpwr vpwr z sky130_fd_sc_hd__nor2_1"), "B of the NOR2 sits at ground");
    assert!(text.contains("crcv z vgnd 0.005p"), "the receiver's own load is 5 fF");
    assert!(text.contains("vpwr vpwr 0 1.8\n"));

    // the first edge rises at the driver's output from a rising ramp, 1 fF and 20 ps
    assert_eq!(deck.edges[0], (1.0, 20.0, OutputEdge::Rise));
    assert!(text.contains("alter @vin[pwl] = [ 0 0 0.020000n 0 0.053333n 1.8 ]"), "{text}");
    assert!(text.contains("alter cload = 0.001p"));
    assert!(text.contains("meas tran v_e0_s00 when v(y)=0.090000 rise=1"));
    assert!(text.contains("meas tran v_e1_s00 when v(y)=1.710000 fall=1"));
    assert!(text.contains("meas tran v_e1_s18 when v(y)=0.090000 fall=1"));
    assert_eq!(deck.job.expect.len(), 19 * deck.edges.len());
}

#[test]
fn low_flavour_decks_use_low_drivers_pre_drivers_and_receivers() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR")).join("../..");
    let project = Project::load(&root.join("imdel.toml")).unwrap();
    let settings = &project.config.waveform;
    let decks = decks(&project, settings, Flavour::Low).unwrap();
    assert_eq!(decks.len(), settings.supplies.len() * project.config.cells.low.len() * settings.receivers.len());
    let deck = decks
        .iter()
        .find(|deck| deck.cell == "imdel_lvt__nand2_8" && deck.receiver == "imdel_lvt__nor2_1")
        .expect("a low nand2_8 deck with a low nor2_1 receiver");
    let text = &deck.job.deck;
    assert!(text.contains("xpre in vgnd vgnd vpwr vpwr a imdel_lvt__inv_8"), "the pre-driver is of the low flavour");
    assert!(text.contains("xrcv y vgnd vgnd vgnd vpwr vpwr z imdel_lvt__nor2_1"));
    assert!(text.contains(".subckt imdel_lvt__nand2_8 ") && !text.contains("sky130_fd_sc_hd__"), "no high-flavour cell in a low deck");
}
