use std::path::PathBuf;
use std::process::ExitCode;

use gaugecells::{catalogue, tech::Tech};

const USAGE: &str = "usage: gaugecells build [--cells DIR] [--out DIR] [--kit NAME]";

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().skip(1).collect();
    if args.first().map(String::as_str) != Some("build") {
        eprintln!("{USAGE}");
        return ExitCode::from(2);
    }
    let mut cells = PathBuf::from("cells");
    let mut out = PathBuf::from("build");
    let mut kit = gaugecells::tech::KIT.to_string();
    let mut rest = args[1..].iter();
    while let Some(flag) = rest.next() {
        let Some(value) = rest.next() else {
            eprintln!("{USAGE}");
            return ExitCode::from(2);
        };
        match flag.as_str() {
            "--cells" => cells = PathBuf::from(value),
            "--out" => out = PathBuf::from(value),
            "--kit" => kit = value.clone(),
            _ => {
                eprintln!("{USAGE}");
                return ExitCode::from(2);
            }
        }
    }
    let result = Tech::from_env(&kit).and_then(|tech| catalogue::build(&tech, &cells, &out));
    match result {
        Ok(written) => {
            println!("gaugecells: wrote {} views under {}", written.len(), out.display());
            ExitCode::SUCCESS
        }
        Err(e) => {
            eprintln!("gaugecells: {e}");
            ExitCode::FAILURE
        }
    }
}
