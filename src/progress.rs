use indicatif::{MultiProgress, ProgressBar, ProgressDrawTarget, ProgressStyle};
use std::fmt::Display;
use std::io::IsTerminal;
use std::sync::atomic::{AtomicUsize, Ordering};
use std::sync::OnceLock;
use std::time::Duration;

const PREFIX: &str = "otis: ";

/// The bars, drawn only when stderr is a terminal.
fn bars() -> Option<&'static MultiProgress> {
    static BARS: OnceLock<Option<MultiProgress>> = OnceLock::new();
    BARS.get_or_init(|| {
        std::io::stderr()
            .is_terminal()
            .then(|| MultiProgress::with_draw_target(ProgressDrawTarget::stderr()))
    })
    .as_ref()
}

/// One progress line on stderr, "otis: " and the step, printed above any bar.
pub fn line(text: impl Display) {
    let text = format!("{PREFIX}{text}");
    match bars() {
        Some(bars) => bars.suspend(|| eprintln!("{text}")),
        None => eprintln!("{text}"),
    }
}

/// Progress through the items of one step. On a terminal it is a bar; elsewhere every finished
/// item is a line "otis: STEP COUNT/TOTAL ITEM", which CI logs keep.
pub struct Bar {
    step: String,
    total: usize,
    done: AtomicUsize,
    bar: Option<ProgressBar>,
}

impl Bar {
    pub fn new(step: impl Into<String>, total: usize) -> Bar {
        let step = step.into();
        let bar = bars().map(|bars| {
            let style =
                ProgressStyle::with_template("otis: {prefix} [{bar:30}] {pos}/{len} {elapsed} {wide_msg}")
                    .expect("the bar template is valid")
                    .progress_chars("=> ");
            let bar = bars.add(
                ProgressBar::new(total as u64)
                    .with_style(style)
                    .with_prefix(step.clone()),
            );
            bar.enable_steady_tick(Duration::from_millis(250));
            bar
        });
        Bar {
            step,
            total,
            done: AtomicUsize::new(0),
            bar,
        }
    }

    /// Names the item under way on the bar; no line is printed.
    pub fn start(&self, item: impl Display) {
        if let Some(bar) = &self.bar {
            bar.set_message(item.to_string());
        }
    }

    /// Counts one finished item.
    pub fn finish(&self, item: impl Display) {
        let count = self.done.fetch_add(1, Ordering::Relaxed) + 1;
        match &self.bar {
            Some(bar) => {
                bar.set_message("");
                bar.inc(1);
                if count == self.total {
                    bar.finish_and_clear();
                }
            }
            None => eprintln!("{PREFIX}{} {count}/{} {item}", self.step, self.total),
        }
    }
}

impl Drop for Bar {
    fn drop(&mut self) {
        if let (Some(bar), Some(bars)) = (&self.bar, bars()) {
            bar.finish_and_clear();
            bars.remove(bar);
        }
    }
}
