// The fine pass's restart, which `imdel cost` measures, and the merged
// subcircuit that every deck carries, against the decks they replace, at one
// point of every cell: a restarted edge against the same edge run whole from
// DC, and the merged subcircuit against the kit's own. And the step counts
// of `imdel cost` against the time points that ngspice writes.

use characterise::deck::{fine_timing, CellSetup, Edge, EdgeValues, Pass, Point, Timing};
use characterise::run::Project;
use characterise::step_rule::bound_share;
use common::{fresh_pool, root};
use std::path::Path;

mod common;


/// Read both edges of a fine deck.
fn read(setup: &CellSetup, job: &spice::Job, edges: &[(Edge, Timing)], values: &spice::Measurements) -> Vec<EdgeValues> {
    edges.iter().enumerate().map(|(index, (edge, timing))| setup.read_fine(job, index, edge, timing, values).unwrap()).collect()
}

#[test]
fn restarted_and_merged_edges_agree_with_the_whole_run_on_every_cell() {
    let project = Project::load(&root().join("imdel.toml")).unwrap();
    let (pool, folder) = fresh_pool(&project, "restart");
    let corner = project.config.corner("tt_025C_1v80").unwrap();
    let cells = project.cells().unwrap();
    assert_eq!(cells.len(), 12, "both flavours of the six cells");

    // the slowest slew at the smallest load of the first arc: the longest quiet window
    let setups: Vec<CellSetup> = cells.iter().map(|cell| project.setup(cell, corner).unwrap()).collect();
    let edges: Vec<Vec<Edge>> = cells
        .iter()
        .map(|cell| Point::new(&cell.kit.inputs[0], *cell.index.slews.last().unwrap(), cell.index.loads[0]).edges().to_vec())
        .collect();
    let coarse_jobs: Vec<(spice::Job, Vec<(Edge, Timing)>)> = setups
        .iter()
        .zip(&edges)
        .zip(&cells)
        .map(|((setup, edges), cell)| {
            let timed: Vec<(Edge, Timing)> = edges.iter().map(|edge| (edge.clone(), setup.coarse_timing(edge))).collect();
            (setup.job(&format!("restart_{}_coarse", cell.kit.name), Pass::Coarse, &timed).unwrap(), timed)
        })
        .collect();
    let jobs: Vec<spice::Job> = coarse_jobs.iter().map(|(job, _)| job.clone()).collect();
    eprintln!("running the coarse pass of 12 cells");
    let coarse_runs = pool.run("restart, coarse", &jobs).unwrap();

    // each cell: the rule's fine edges with their restarts, the same edges whole, and whole on the kit's subcircuit
    // characterisation does not restart; the test sets the margin that `imdel cost --restart-margin 4` measures
    let step = characterise::config::StepSettings { restart_margin: Some(4.0), ..project.config.step.clone() };
    let mut fine_jobs = Vec::new();
    let mut fine_edges = Vec::new();
    for ((setup, cell), ((coarse_job, timed), run)) in setups.iter().zip(&cells).zip(coarse_jobs.iter().zip(coarse_runs)) {
        let values = run.unwrap();
        let restarted: Vec<(Edge, Timing)> = timed
            .iter()
            .enumerate()
            .map(|(index, (edge, timing))| {
                let coarse = setup.read_coarse(coarse_job, index, edge, timing, &values).unwrap();
                (edge.clone(), fine_timing(&step, timing, &coarse, false, None, setup.input_crossing(edge)))
            })
            .collect();
        let count = restarted.iter().filter(|(_, timing)| timing.restart.is_some()).count();
        assert!(count > 0, "{}: no edge of the slowest slew and smallest load restarts", cell.kit.name);
        let whole: Vec<(Edge, Timing)> = restarted.iter().map(|(edge, timing)| (edge.clone(), Timing { restart: None, ..*timing })).collect();
        let mut kit = project.setup(cell, corner).unwrap();
        kit.subcircuit = cell.subcircuit.clone();
        let name = &cell.kit.name;
        fine_jobs.push(setup.job(&format!("restart_{name}_fine"), Pass::Fine, &restarted).unwrap());
        fine_jobs.push(setup.job(&format!("restart_{name}_whole"), Pass::Fine, &whole).unwrap());
        fine_jobs.push(kit.job(&format!("restart_{name}_kit"), Pass::Fine, &whole).unwrap());
        fine_edges.push((restarted, whole, kit));
    }
    eprintln!("running 36 fine decks");
    let runs: Vec<spice::Measurements> = pool.run("restart, fine", &fine_jobs).unwrap().into_iter().map(|run| run.unwrap()).collect();

    let mut misses = Vec::new();
    for (number, ((setup, cell), (restarted, whole, kit))) in setups.iter().zip(&cells).zip(&fine_edges).enumerate() {
        let restart = read(setup, &fine_jobs[3 * number], restarted, &runs[3 * number]);
        let from_dc = read(setup, &fine_jobs[3 * number + 1], whole, &runs[3 * number + 1]);
        let unmerged = read(kit, &fine_jobs[3 * number + 2], whole, &runs[3 * number + 2]);
        for (index, ((restart, from_dc), unmerged)) in restart.iter().zip(&from_dc).zip(&unmerged).enumerate() {
            let word = whole[index].0.input.word();
            for (what, value, reference, kit_value) in [
                ("delay", restart.delay, from_dc.delay, unmerged.delay),
                ("slew", restart.transition, from_dc.transition, unmerged.transition),
            ] {
                let share = bound_share(value, reference);
                eprintln!(
                    "{}: input {word}, {what}: restarted {:.4} ps at {:?} ns, whole {:.4} ps ({share:.3} of the step bound), kit subcircuit {:.4} ps",
                    cell.kit.name,
                    value * 1e3,
                    restarted[index].1.restart,
                    reference * 1e3,
                    kit_value * 1e3
                );
                if share > 1.0 {
                    misses.push(format!("{} input {word} {what}: restart {share:.2} of the bound", cell.kit.name));
                }
                // merging parallel devices leaves ngspice's figures as they were, to its printed digits
                if (kit_value - reference).abs() > 1e-5 * reference.abs().max(1e-3) {
                    misses.push(format!("{} input {word} {what}: merged {reference} against the kit's {kit_value}", cell.kit.name));
                }
            }
        }
    }
    assert!(misses.is_empty(), "{}", misses.join("\n"));
    let _ = std::fs::remove_dir_all(folder);
}

/// The time points of a `wrdata` file: time and one node voltage a line.
fn waveform(path: &Path) -> Vec<(f64, f64)> {
    std::fs::read_to_string(path)
        .unwrap()
        .lines()
        .map(|line| {
            let words: Vec<f64> = line.split_whitespace().map(|word| word.parse().unwrap()).collect();
            (words[0], words[1])
        })
        .collect()
}

/// The first time the wave crosses `level` in the given sense, between points.
fn crossing(wave: &[(f64, f64)], level: f64, falling: bool) -> f64 {
    wave.windows(2)
        .find(|pair| if falling { pair[0].1 > level && pair[1].1 <= level } else { pair[0].1 < level && pair[1].1 >= level })
        .map(|pair| pair[0].0 + (level - pair[0].1) * (pair[1].0 - pair[0].0) / (pair[1].1 - pair[0].1))
        .unwrap()
}

#[test]
fn step_counts_agree_with_the_time_points_ngspice_writes() {
    let project = Project::load(&root().join("imdel.toml")).unwrap();
    let (pool, folder) = fresh_pool(&project, "steps");
    let corner = project.config.corner("tt_025C_1v80").unwrap();
    let cell = project.cell("sky130_fd_sc_hd__nor2_1").unwrap();
    let mut setup = project.setup(&cell, corner).unwrap();
    setup.count_steps = true;
    // the slowest slew at the smallest load: most steps before the output moves
    let edges = Point::new("A", *cell.index.slews.last().unwrap(), cell.index.loads[0]).edges().to_vec();
    let timed: Vec<(Edge, Timing)> = edges.iter().map(|edge| (edge.clone(), setup.coarse_timing(edge))).collect();
    let coarse_job = setup.job("steps_coarse", Pass::Coarse, &timed).unwrap();
    let values = pool.run("steps, coarse", std::slice::from_ref(&coarse_job)).unwrap().remove(0).unwrap();
    let fine: Vec<(Edge, Timing)> = timed
        .iter()
        .enumerate()
        .map(|(index, (edge, timing))| {
            let coarse = setup.read_coarse(&coarse_job, index, edge, timing, &values).unwrap();
            (edge.clone(), fine_timing(setup.step, timing, &coarse, false, None, setup.input_crossing(edge)))
        })
        .collect();
    let mut job = setup.job("steps_fine", Pass::Fine, &fine).unwrap();

    // the same deck also writes each edge's output wave, counted here a second way
    let waves = folder.join("waves");
    std::fs::create_dir_all(&waves).unwrap();
    for index in 0..fine.len() {
        let echo = format!("echo \"e{index}_after = $&v_e{index}_after\"\n");
        assert!(job.deck.contains(&echo), "{}", job.deck);
        job.deck = job.deck.replace(&echo, &format!("{echo}wrdata {} v(Y)\n", waves.join(format!("e{index}.txt")).display()));
    }
    let counted = pool.run("steps, fine", std::slice::from_ref(&job)).unwrap().remove(0).unwrap();
    for (index, (edge, _)) in fine.iter().enumerate() {
        let wave = waveform(&waves.join(format!("e{index}.txt")));
        let falling = edge.input == characterise::deck::InputEdge::Rise;
        let (leave, arrive) = if falling { (0.99 * 1.8, 0.01 * 1.8) } else { (0.01 * 1.8, 0.99 * 1.8) };
        let (leave, arrive) = (crossing(&wave, leave, falling), crossing(&wave, arrive, falling));
        let before = wave.iter().filter(|(time, _)| *time < leave).count() as f64;
        let after = wave.iter().filter(|(time, _)| *time > arrive).count() as f64;
        let get = |suffix: &str| counted.get(&format!("e{index}_{suffix}")).unwrap();
        eprintln!("edge {index}: {} points, {before} before and {after} after, against {}, {} and {}", wave.len(), get("points"), get("before"), get("after"));
        assert_eq!(get("points"), wave.len() as f64);
        // ngspice's mean over the points carries a rounding of well under one point
        assert!((get("before") - before).abs() < 0.01, "{} against {before}", get("before"));
        assert!((get("after") - after).abs() < 0.01, "{} against {after}", get("after"));
        // the window has points on both sides of the edge
        assert!(before > 50.0 && after > 5.0);
    }
    let _ = std::fs::remove_dir_all(folder);
}
