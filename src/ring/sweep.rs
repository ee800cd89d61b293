// ---------------------------------------------------------------------------
// sweep.rs    ring sessions spread over the workers
// ---------------------------------------------------------------------------

use super::deck::RingBench;
use super::{Measurement, Point, Ring};
use crate::kit::{Corner, Kit};
use crate::runner::{Job, Runner};
use anyhow::{Result, bail};
use std::path::Path;

pub const RUN_FOLDER: &str = "build/runs/ring";

// Points of one ring, simulated in order
#[derive(Clone, Debug)]
pub struct Request {
    pub ring: Ring,
    pub points: Vec<Point>,
}

#[derive(Clone, Debug, PartialEq)]
pub struct Simulated {
    pub frequencies: Vec<f64>,
    // ngspice wall time of the ring's sessions over its point count
    pub seconds_per_point: f64,
}

// Sessions per ring: one each while the rings fill the workers, otherwise
// enough chunks that every worker has a session.
pub fn chunk_count(rings: usize, workers: usize) -> usize {
    if rings == 0 || workers <= rings { 1 } else { workers.div_ceil(rings) }
}

// Consecutive slices of nearly equal size, at most `chunks` of them
pub fn chunks(count: usize, chunks: usize) -> Vec<std::ops::Range<usize>> {
    let chunks = chunks.clamp(1, count.max(1));
    (0..chunks)
        .map(|chunk| (chunk * count / chunks)..((chunk + 1) * count / chunks))
        .filter(|range| !range.is_empty())
        .collect()
}

pub fn simulate(
    kit: &Kit,
    corner: &Corner,
    measurement: &Measurement,
    requests: &[Request],
    workers: usize,
    folder: &Path,
) -> Result<Vec<Simulated>> {
    measurement.validate()?;
    let per_ring = chunk_count(requests.len(), workers);
    let mut benches = Vec::new();
    let mut jobs: Vec<(usize, std::ops::Range<usize>, Job)> = Vec::new();
    for (position, request) in requests.iter().enumerate() {
        if request.points.is_empty() {
            bail!("{}: no points to simulate", request.ring.name);
        }
        let bench = RingBench::new(kit, corner, &request.ring)?;
        for (chunk, range) in chunks(request.points.len(), per_ring).into_iter().enumerate() {
            let name = format!("{}_{position}_{chunk}", request.ring.name);
            let job = bench.job(&name, measurement, &request.points[range.clone()])?;
            jobs.push((position, range, job));
        }
        benches.push(bench);
    }

    // The slowest rings start first, so that no long session is left for last.
    jobs.sort_by(|a, b| requests[b.0].ring.slowest_period.total_cmp(&requests[a.0].ring.slowest_period));
    let runner = Runner::new(kit, folder, workers);
    let all: Vec<Job> = jobs.iter().map(|(_, _, job)| job.clone()).collect();
    let results = runner.run_all(&all)?;

    let mut simulated: Vec<Simulated> = requests
        .iter()
        .map(|request| Simulated { frequencies: vec![f64::NAN; request.points.len()], seconds_per_point: 0.0 })
        .collect();
    for ((position, range, job), results) in jobs.iter().zip(&results) {
        let frequencies = benches[*position].frequencies(&job.name, measurement, results, range.len())?;
        let target = &mut simulated[*position];
        target.frequencies[range.clone()].copy_from_slice(&frequencies);
        target.seconds_per_point += results.seconds();
    }
    for (target, request) in simulated.iter_mut().zip(requests) {
        target.seconds_per_point /= request.points.len() as f64;
    }
    Ok(simulated)
}
