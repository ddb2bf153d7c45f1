// scratch probe, not committed
use characterise::deck::{fine_timing, Edge, Pass, Point, Timing};
use characterise::run::Project;
use spice::{Pool, PoolConfig};
use std::path::{Path, PathBuf};

#[test]
fn probe() {
    let root: PathBuf = Path::new(env!("CARGO_MANIFEST_DIR")).join("../..");
    let project = Project::load(&root.join("imdel.toml")).unwrap();
    let folder = std::env::temp_dir().join("imdel-probe");
    let _ = std::fs::remove_dir_all(&folder);
    let pool = Pool::new(PoolConfig { workers: 4, runs: folder.join("runs"), cache: folder.join("cache"), ngspice: "ngspice".into() }, project.models.clone()).unwrap();
    let cellname = std::env::var("CELL").unwrap();
    let pin = std::env::var("PIN").unwrap();
    let slew: f64 = std::env::var("SLEW").unwrap().parse().unwrap();
    let load: f64 = std::env::var("LOAD").unwrap().parse().unwrap();
    let margins: Vec<f64> = std::env::var("MARGINS").unwrap().split(',').map(|m| m.parse().unwrap()).collect();
    let corner = project.config.corner("tt_025C_1v80").unwrap().clone();
    let cell = project.cell(&cellname).unwrap();
    let edges: Vec<Edge> = Point::new(&pin, slew, load).edges().to_vec();
    let setup = project.setup(&cell, &corner).unwrap();
    let timed: Vec<(Edge, Timing)> = edges.iter().map(|e| (e.clone(), setup.coarse_timing(e))).collect();
    let job = setup.job("probe_coarse", Pass::Coarse, &timed).unwrap();
    let values = pool.run("c", &[job.clone()]).unwrap().remove(0).unwrap();
    let coarse: Vec<_> = timed.iter().enumerate().map(|(i, (e, t))| setup.read_coarse(&job, i, e, t, &values).unwrap()).collect();
    let mut jobs = Vec::new();
    let mut sets = Vec::new();
    let mut refs: Vec<(Edge, Timing)> = Vec::new();
    for (i, (e, t)) in timed.iter().enumerate() {
        let mut ft = fine_timing(setup.step, t, &coarse[i], false, Some(0.05e-3), setup.input_crossing(e));
        ft.restart = None;
        refs.push((e.clone(), ft));
    }
    jobs.push(setup.job("probe_ref", Pass::Fine, &refs).unwrap());
    sets.push(refs.clone());
    for m in &margins {
        let mut st = project.config.step.clone();
        st.restart_margin = *m;
        let mut fine: Vec<(Edge, Timing)> = timed.iter().enumerate().map(|(i, (e, t))| (e.clone(), fine_timing(&st, t, &coarse[i], false, None, setup.input_crossing(e)))).collect();
        if *m < 0.0 { for (_, t) in fine.iter_mut() { t.restart = Some(-m * 1e-3); } }
        jobs.push(setup.job(&format!("probe_m{m}"), Pass::Fine, &fine).unwrap());
        sets.push(fine);
    }
    for job in &jobs { std::fs::write(format!("/tmp/{}.sp", job.name), &job.deck).unwrap(); }
    let runs = pool.run("f", &jobs).unwrap();
    for ((job, set), run) in jobs.iter().zip(&sets).zip(runs) {
        let run = run.unwrap();
        for (i, (e, t)) in set.iter().enumerate() {
            let v = setup.read_fine(job, i, e, t, &run).unwrap();
            eprintln!("end {:?} fs; {} {} restart {:?} step {:.4} ps leave {:.4} crossing {:.4}: delay {:.4} slew {:.4}", run.get(&format!("e{i}_bridge_end")), job.name, e.input.word(), t.restart, t.step * 1e3, coarse[i].leave, setup.input_crossing(e) + t.first_edge, v.delay * 1e3, v.transition * 1e3);
        }
    }
}
