// ---------------------------------------------------------------------------
// plot.rs    SVG plot axes, errors, escaping and log sampling
// ---------------------------------------------------------------------------

use btikit::fit::plot::{Curve, Plot, Series, log_samples};

const PIXEL: f64 = 0.01;

// ---------------------------------------------------------------------------
// SVG reading
// ---------------------------------------------------------------------------

fn plot(series: Vec<(&str, Vec<(f64, f64)>)>, curves: Vec<(&str, Vec<(f64, f64)>)>) -> Plot {
    Plot {
        title: "threshold shift".to_string(),
        y_label: "shift (mV)".to_string(),
        series: series.into_iter().map(|(label, points)| Series { label: label.to_string(), points }).collect(),
        curves: curves.into_iter().map(|(label, points)| Curve { label: label.to_string(), points }).collect(),
    }
}

fn svg_of(series: Vec<(f64, f64)>) -> String {
    plot(vec![("records", series)], vec![]).to_svg().unwrap()
}

// Tags that begin with the given text, such as `<circle class="marker"`
fn tags<'a>(svg: &'a str, start: &str) -> Vec<&'a str> {
    svg.match_indices(start).map(|(at, _)| &svg[at..at + svg[at..].find('>').unwrap() + 1]).collect()
}

fn attribute(tag: &str, name: &str) -> f64 {
    let key = format!(" {name}=\"");
    let start = tag.find(&key).unwrap_or_else(|| panic!("no {name} in {tag}")) + key.len();
    let end = start + tag[start..].find('"').unwrap();
    tag[start..end].parse().unwrap_or_else(|_| panic!("{name} in {tag} is not a number"))
}

// Frame as left, top, width, height
fn frame(svg: &str) -> (f64, f64, f64, f64) {
    let found = tags(svg, "<rect class=\"frame\"");
    assert!(found.len() == 1, "expected one frame, found {}", found.len());
    let rect = found[0];
    (attribute(rect, "x"), attribute(rect, "y"), attribute(rect, "width"), attribute(rect, "height"))
}

fn markers(svg: &str) -> Vec<(f64, f64)> {
    tags(svg, "<circle class=\"marker\"").iter().map(|tag| (attribute(tag, "cx"), attribute(tag, "cy"))).collect()
}

// Exponent and x of each decade label
fn decades(svg: &str) -> Vec<(i32, f64)> {
    tags(svg, "<text class=\"decade\"")
        .iter()
        .map(|tag| {
            let at = svg.find(tag).unwrap() + tag.len();
            let rest = &svg[at..];
            let exponent = rest.split('>').nth(1).unwrap().split('<').next().unwrap();
            assert!(rest.starts_with("10<tspan"), "decade label is not 10 with a raised exponent: {rest}");
            (exponent.parse().unwrap(), attribute(tag, "x"))
        })
        .collect()
}

fn value_labels(svg: &str) -> Vec<f64> {
    svg.split("<text class=\"value\"")
        .skip(1)
        .map(|rest| rest.split('>').nth(1).unwrap().split('<').next().unwrap().parse().unwrap())
        .collect()
}

// Starts with <svg, ends with </svg>, tags balance and every & opens an entity
fn check_xml(svg: &str) {
    let svg = svg.trim_end();
    assert!(svg.starts_with("<svg") && svg.ends_with("</svg>"), "output is not one svg element");
    let mut open: Vec<&str> = Vec::new();
    let mut rest = svg;
    while let Some(start) = rest.find('<') {
        let text = &rest[..start];
        for (at, _) in text.match_indices('&') {
            let entity = &text[at..text[at..].find(';').map_or(text.len(), |end| at + end + 1)];
            assert!(["&amp;", "&lt;", "&gt;", "&quot;", "&apos;"].contains(&entity), "bare & in text: {text}");
        }
        let end = start + rest[start..].find('>').expect("unclosed tag");
        let tag = &rest[start + 1..end];
        assert!(!tag.contains('<'), "< inside a tag: {tag}");
        let name = tag.trim_start_matches('/').split([' ', '/', '\n']).next().unwrap();
        if let Some(closed) = tag.strip_prefix('/') {
            assert!(open.pop() == Some(closed.trim()), "</{closed}> does not close the open tag");
        } else if !tag.ends_with('/') {
            open.push(name);
        }
        rest = &rest[end + 1..];
        if open.is_empty() {
            assert!(rest.trim().is_empty(), "text after the svg element: {rest}");
        }
    }
    assert!(open.is_empty(), "tags left open: {open:?}");
}

// ---------------------------------------------------------------------------
// Axes
// ---------------------------------------------------------------------------

#[test]
fn markers_land_on_the_log_time_axis() {
    // 10 s to 1e5 s spans four decades, so 1000 s is half way
    let svg = svg_of(vec![(10.0, 0.0), (1000.0, 50.0), (1.0e5, 100.0)]);
    let (left, top, width, height) = frame(&svg);
    let found = markers(&svg);
    let (x, y) = found[1];
    assert!((x - (left + 0.5 * width)).abs() <= PIXEL, "1000 s is at x {x}, not half way across the frame");

    // Values 0 to 100 mV give an axis of -5 to 105 mV
    assert!((y - (top + 0.5 * height)).abs() <= PIXEL, "50 mV is at y {y}, not half way down the frame");
    let (x, y) = found[0];
    assert!((x - left).abs() <= PIXEL, "10 s is at x {x}, not on the left edge {left}");
    assert!((y - (top + height * 105.0 / 110.0)).abs() <= PIXEL, "0 mV is at y {y}, not 105/110 down the frame");

    // 10 s to 1e6 s spans five decades, so 1000 s is two fifths across
    let svg = svg_of(vec![(10.0, 0.0), (1000.0, 50.0), (1.0e6, 100.0)]);
    let (left, _, width, _) = frame(&svg);
    let (x, _) = markers(&svg)[1];
    assert!((x - (left + 0.4 * width)).abs() <= PIXEL, "1000 s is at x {x}, not two fifths across the frame");
}

#[test]
fn decades_cover_the_stress_schedule() {
    let times = log_samples(10.0, 200_000.0, 48).unwrap();
    let svg = svg_of(times.iter().map(|&time| (time, 0.01 * time.sqrt())).collect());
    let (left, _, width, _) = frame(&svg);
    let found = decades(&svg);
    let exponents: Vec<i32> = found.iter().map(|(exponent, _)| *exponent).collect();
    assert!(exponents == vec![1, 2, 3, 4, 5, 6], "decade labels are {exponents:?}, not 10^1 to 10^6");
    for (exponent, x) in found {
        let expected = left + width * (exponent - 1) as f64 / 5.0;
        assert!((x - expected).abs() <= PIXEL, "10^{exponent} is at x {x}, not {expected}");
    }
    assert!(tags(&svg, "<line class=\"tick\"").len() >= 6, "decade ticks are missing");
    assert!(svg.contains(">stress time (s)</text>") && svg.contains(">shift (mV)</text>"), "axis titles are missing");
}

#[test]
fn zero_line_only_when_zero_is_inside() {
    let svg = svg_of(vec![(10.0, -3.0), (100.0, 4.0), (1000.0, 12.0)]);
    let (_, top, _, height) = frame(&svg);
    let zero = tags(&svg, "<line class=\"zero\"");
    assert!(zero.len() == 1, "values from -3 to 12 mV give {} zero lines", zero.len());

    // Axis from -3.75 to 12.75 mV
    let y = attribute(zero[0], "y1");
    let expected = top + height * 12.75 / 16.5;
    assert!((y - expected).abs() <= PIXEL, "zero line is at y {y}, not {expected}");

    let svg = svg_of(vec![(10.0, 10.0), (100.0, 15.0), (1000.0, 20.0)]);
    assert!(tags(&svg, "<line class=\"zero\"").is_empty(), "values from 10 to 20 mV give a zero line");
}

#[test]
fn value_ticks_are_round() {
    for (least, greatest) in [(-3.0, 12.0), (0.2, 0.9), (10.0, 480.0), (-70.0, -20.0)] {
        let svg = svg_of(vec![(10.0, least), (1000.0, greatest)]);
        let ticks = value_labels(&svg);
        assert!((3..=8).contains(&ticks.len()), "{least} to {greatest} mV gives ticks {ticks:?}");
        let step = ticks[1] - ticks[0];
        let mantissa = step / 10f64.powf(step.log10().floor());
        assert!(
            [1.0, 2.0, 5.0].iter().any(|round| (mantissa - round).abs() < 1e-6),
            "{least} to {greatest} mV gives step {step}"
        );
        assert!(ticks.windows(2).all(|pair| (pair[1] - pair[0] - step).abs() < 1e-6 * step), "uneven ticks {ticks:?}");
    }
}

#[test]
fn equal_values_give_an_axis() {
    for value in [0.0, 7.5, -2.0] {
        let svg = svg_of(vec![(10.0, value), (1000.0, value)]);
        check_xml(&svg);
        let (_, top, _, height) = frame(&svg);
        let ticks = value_labels(&svg);
        assert!(ticks.len() >= 2, "flat trace at {value} mV gives ticks {ticks:?}");
        let (_, y) = markers(&svg)[0];
        assert!((y - (top + 0.5 * height)).abs() <= PIXEL, "flat trace at {value} mV is at y {y}, not mid frame");
    }
}

// ---------------------------------------------------------------------------
// Text
// ---------------------------------------------------------------------------

#[test]
fn output_is_balanced_and_sized() {
    let times = log_samples(10.0, 200_000.0, 40).unwrap();
    let svg = plot(
        vec![("records", vec![(10.0, 0.4), (1000.0, 2.2), (200_000.0, 9.1)])],
        vec![
            ("t^(1/6)", times.iter().map(|&time| (time, 1.2 * time.powf(1.0 / 6.0))).collect()),
            ("log", times.iter().map(|&time| (time, 0.8 * time.ln() - 1.5)).collect()),
        ],
    )
    .to_svg()
    .unwrap();
    check_xml(&svg);
    assert!(svg.contains(r#"width="720" height="440" viewBox="0 0 720 440""#), "page is not 720 x 440");

    // Every number carries at most two decimals
    for (at, _) in svg.match_indices('.') {
        let decimals = svg[at + 1..].chars().take_while(char::is_ascii_digit).count();
        assert!(decimals <= 2, "number with {decimals} decimals near {}", &svg[at.saturating_sub(10)..at + 6]);
    }

    // Own colour for the series and each curve
    let polylines = tags(&svg, "<polyline class=\"curve\"");
    assert!(polylines.len() == 2, "expected two curves, found {}", polylines.len());
    let colours: Vec<&str> = std::iter::once(tags(&svg, "<g class=\"series\"")[0].split("fill=\"").nth(1).unwrap())
        .chain(polylines.iter().map(|tag| tag.split("stroke=\"").nth(1).unwrap()))
        .map(|rest| rest.split('"').next().unwrap())
        .collect();
    assert!(
        colours[0] != colours[1] && colours[1] != colours[2] && colours[0] != colours[2],
        "colours repeat: {colours:?}"
    );
    let legend = svg.split("<g class=\"legend\">").nth(1).unwrap();
    for label in ["records", "t^(1/6)", "log"] {
        assert!(legend.contains(&format!(">{label}</text>")), "legend has no entry {label}");
    }
}

#[test]
fn labels_are_escaped() {
    let mut subject = plot(
        vec![("a<b & \"c\" 'd' >", vec![(10.0, 1.0), (100.0, 2.0)])],
        vec![("fit <n>", vec![(10.0, 1.0), (100.0, 2.0)])],
    );
    subject.title = "R&D".to_string();
    subject.y_label = "ΔVth <mV>".to_string();
    let svg = subject.to_svg().unwrap();
    check_xml(&svg);
    for escaped in ["a&lt;b &amp; &quot;c&quot; &apos;d&apos; &gt;", "fit &lt;n&gt;", "R&amp;D", "ΔVth &lt;mV&gt;"] {
        assert!(svg.contains(escaped), "{escaped} is missing");
    }
}

// ---------------------------------------------------------------------------
// Errors
// ---------------------------------------------------------------------------

#[test]
fn bad_plots_fail_naming_the_culprit() {
    let good = vec![(10.0, 1.0), (100.0, 2.0)];
    let cases: Vec<(&str, Plot, &str)> = vec![
        ("no series and no curve", plot(vec![], vec![]), "no series and no curve"),
        ("empty series", plot(vec![("records", vec![])], vec![("fit", good.clone())]), "records"),
        ("empty curve", plot(vec![("records", good.clone())], vec![("fit", vec![])]), "fit"),
        ("zero time", plot(vec![("records", vec![(0.0, 1.0)])], vec![]), "records"),
        ("negative time", plot(vec![], vec![("fit", vec![(10.0, 1.0), (-5.0, 1.0)])]), "fit"),
        ("infinite time", plot(vec![("records", vec![(f64::INFINITY, 1.0)])], vec![]), "records"),
        ("time not a number", plot(vec![], vec![("fit", vec![(f64::NAN, 1.0)])]), "fit"),
        ("value not a number", plot(vec![("records", vec![(10.0, f64::NAN)])], vec![]), "records"),
        (
            "infinite value",
            plot(vec![("records", good.clone())], vec![("fit", vec![(10.0, f64::NEG_INFINITY)])]),
            "fit",
        ),
    ];
    for (case, subject, named) in cases {
        match subject.to_svg() {
            Ok(_) => panic!("{case}: the plot was drawn"),
            Err(error) => assert!(error.to_string().contains(named), "{case}: error \"{error}\" does not name {named}"),
        }
    }
}

// ---------------------------------------------------------------------------
// Log sampling
// ---------------------------------------------------------------------------

#[test]
fn log_samples_keep_ends_and_ratio() {
    let times = log_samples(10.0, 200_000.0, 25).unwrap();
    assert!(times.len() == 25, "25 samples asked for, {} given", times.len());
    assert!(times[0] == 10.0 && times[24] == 200_000.0, "ends are {} and {}", times[0], times[24]);
    let ratio = (200_000.0f64 / 10.0).powf(1.0 / 24.0);
    for pair in times.windows(2) {
        assert!((pair[1] / pair[0] / ratio - 1.0).abs() < 1e-12, "ratio {} is not {ratio}", pair[1] / pair[0]);
    }
    assert!(log_samples(1.0, 100.0, 2).unwrap() == vec![1.0, 100.0], "two samples are not the ends");
}

#[test]
fn bad_log_samples_fail() {
    for (first, last, count) in
        [(10.0, 100.0, 1), (10.0, 100.0, 0), (100.0, 10.0, 5), (10.0, 10.0, 5), (0.0, 10.0, 5), (-1.0, 10.0, 5)]
    {
        assert!(log_samples(first, last, count).is_err(), "log_samples({first}, {last}, {count}) did not fail");
    }
    assert!(log_samples(f64::NAN, 10.0, 5).is_err(), "a first time that is not a number did not fail");
    assert!(log_samples(1.0, f64::INFINITY, 5).is_err(), "an infinite last time did not fail");
}
